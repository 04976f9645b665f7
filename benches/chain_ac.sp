* Siatrim chain small-signal bench
* ==============================================================================================
* chain_ac.sp  gain and bandwidth of the six stages, centred
* ==============================================================================================
* lim_chain with the trim DAC at mid code (64) on op1/on1, in_sw before it (cal = 0, source
* connected), slicer and cmp_sa on stage 6 as in the top cell, bias from lim_bias (iref 10 uA from a
* current source with 10 Mohm beside it). Source: 1 kohm a side, common mode from vcm through a
* controlled source (the filter's common-mode loop). Logic levels from kit tie cells.
*
* After calibration the chain runs centred, so the small-signal figures are taken at the DC input
* that makes op = on: a coarse sweep of vdp alone places it, a fine sweep of both sides about it
* finds it with the common mode held, and .ac runs there. A failed meas keeps its old value, so
* each one starts from a sentinel and a search that finds no crossing prints no figure.
.include ../spice/lim_chain.spice
.include fixture_chain.inc
.control
set noaskquit
op

* ---- coarse: vdp alone -------------------------------------------------------------------------
alter vdn dc = 0
dc vdp -30m 30m 0.2m
let vout   = v(op) - v(on)
let coarse = 1
meas dc coarse when vout=0
set coarse_found = "$&coarse"

* ---- fine: both sides about the coarse centre --------------------------------------------------
let vn    = -coarse / 2
let start = coarse / 2 - 0.4m
let stop  = coarse / 2 + 0.4m
set vn_fine = "$&vn"
alter vdn dc = vn
dc vdp $&start $&stop 4u
let vout = v(op) - v(on)
let vdp_fine = 1
meas dc vdp_fine when vout=0
set vdp_found = "$&vdp_fine"

* ---- small signal at the centre ----------------------------------------------------------------
if $coarse_found > 0.5
  echo "Error: chain_ac: no coarse centre between -30 and 30 mV"
else
  if $vdp_found > 0.5
    echo "Error: chain_ac: no fine centre about the coarse one"
  else
    alter vdp dc = $vdp_found
    op
    let vin_centre_mv = 1e3 * (($vdp_found) - ($vn_fine))
    let vout_centre_mv = 1e3 * (v(op) - v(on))
    echo "vin_centre_mv = $&vin_centre_mv"
    echo "vout_centre_mv = $&vout_centre_mv"
    ac dec 20 1e4 1e9
    let adiff = v(op) - v(on)
    let g = db(adiff)
    meas ac gain_db find g at=1e5
    let gn = g - gain_db + 3
    meas ac bw_hz when gn=0 fall=1
    let bw_mhz = bw_hz / 1e6
    print bw_mhz
  end
end
.endc
.end
