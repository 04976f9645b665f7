* chain_op: operating point of the six stages at zero input (trim DAC at mid code)
* Prints sat_margin_mv, the least Vds - Vdsat (PSP's own saturation voltage) over every input-pair
* and tail device of the six stages, the device that sets it, and gm/ID of the stage-1 pair, from
* which the trim figures follow (step = 2 Iu / gm1).
.include ../spice/lim_chain.spice
.include fixture_chain.inc
.control
set noaskquit
op
let m = 1
foreach k 1 2 3 4 5 6
  foreach d mt m1 m2
    let mk = abs(@n.xchain.x$k.x$d.nsg13_lv_pmos[vds]) - abs(@n.xchain.x$k.x$d.nsg13_lv_pmos[vdss])
    if mk < m
      let m = mk
      set worst = "x$k.x$d"
    end
  end
end
let sat_margin_mv = 1000 * m
echo "least margin at $worst"
let gm1_us = 1e6 * @n.xchain.x1.xm1.nsg13_lv_pmos[gm]
let gm_id_pair1 = @n.xchain.x1.xm1.nsg13_lv_pmos[gm] / abs(@n.xchain.x1.xm1.nsg13_lv_pmos[ids])
let vcm_mv = 1000 * v(vcm)
let vout_cm_mv = 500 * (v(op) + v(on))
print sat_margin_mv gm_id_pair1 gm1_us vcm_mv vout_cm_mv
.endc
.end
