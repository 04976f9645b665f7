* Siatrim chain operating-point bench
* ==============================================================================================
* chain_op.sp  headroom and stage-1 pair operating point
* ==============================================================================================
* Prints sat_margin_mv, the least Vds - Vdsat (PSP's own saturation voltage) over every input-pair
* and tail device of the six stages, the device that sets it, and gm and gm/ID of the stage-1 pair,
* from which the trim figures follow (step = 2 Iu / gm1).
.include ../spice/lim_chain.spice
.include fixture_chain.inc
.control
set noaskquit
op

* ---- headroom: pair and tail of every stage --------------------------------------------------
* A loop index inside @...[] must be written {$k}: a bare $k is read as a vector name.
let least = 1
set worst = none
foreach k 1 2 3 4 5 6
  foreach d mt m1 m2
    let margin = abs(@n.xchain.x{$k}.x{$d}.nsg13_lv_pmos[vds]) - abs(@n.xchain.x{$k}.x{$d}.nsg13_lv_pmos[vdss])
    if margin < least
      let least = margin
      set worst = "x{$k}.x{$d}"
    end
  end
end
let sat_margin_mv = 1000 * least
print sat_margin_mv
echo "least margin: xchain.$worst"

* ---- stage-1 pair ----------------------------------------------------------------------------
let gm1_us      = 1e6 * @n.xchain.x1.xm1.nsg13_lv_pmos[gm]
let id1_ua      = 1e6 * abs(@n.xchain.x1.xm1.nsg13_lv_pmos[ids])
let gm_id_pair1 = gm1_us / id1_ua
print gm1_us id1_ua gm_id_pair1

* hand reading of x1.xm1: Vds from its nodes against the model's
let vds1_nodes_mv = 1000 * (v(xchain.x1.cs) - v(on1))
let vds1_model_mv = 1000 * abs(@n.xchain.x1.xm1.nsg13_lv_pmos[vds])
let vdss1_mv      = 1000 * abs(@n.xchain.x1.xm1.nsg13_lv_pmos[vdss])
print vds1_nodes_mv vds1_model_mv vdss1_mv

* ---- common modes ----------------------------------------------------------------------------
let vcm_mv     = 1000 * v(vcm)
let vout_cm_mv = 500 * (v(op) + v(on))
print vcm_mv vout_cm_mv
.endc
.end
