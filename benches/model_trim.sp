* Siatrim model bench: mean trim step
* ==============================================================================================
* model_trim.sp  centring input at the two end codes
* ==============================================================================================
* The chain as in the trim bench, at codes 0 and 127 alone (cal = 0). A coarse sweep of one side
* places each centre, then a fine sweep of both sides about it finds it with the common mode
* held. The mean step is the distance between the two centres over 127 codes.
.include ../spice/lim_chain.spice
.include fixture_chain.inc
.control
set noaskquit
op
let vsup = v(vdd)
set vsup = "$&vsup"

* ---- code 0: every element's inverter input high ---------------------------------------------
foreach k 6 5 4 3 2 1 0
  alter vt{$k} dc = $vsup
end
foreach k 3 2 1 0
  alter vb{$k} dc = $vsup
end
alter vdn dc = 0
dc vdp -60m 60m 0.3m
let vout = v(op) - v(on)
meas dc coarse_low when vout=0
let vn     = -coarse_low / 2
let start  = coarse_low / 2 - 0.6m
let stop   = coarse_low / 2 + 0.6m
set vn_low = "$&vn"
alter vdn dc = vn
dc vdp $&start $&stop 10u
let vout = v(op) - v(on)
meas dc vdp_low when vout=0
let centre = vdp_low - ($vn_low)
set centre_low = "$&centre"

* ---- code 127: every element's inverter input low --------------------------------------------
foreach k 6 5 4 3 2 1 0
  alter vt{$k} dc = 0
end
foreach k 3 2 1 0
  alter vb{$k} dc = 0
end
alter vdn dc = 0
dc vdp -60m 60m 0.3m
let vout = v(op) - v(on)
meas dc coarse_high when vout=0
let vn      = -coarse_high / 2
let start   = coarse_high / 2 - 0.6m
let stop    = coarse_high / 2 + 0.6m
set vn_high = "$&vn"
alter vdn dc = vn
dc vdp $&start $&stop 10u
let vout = v(op) - v(on)
meas dc vdp_high when vout=0
let centre = vdp_high - ($vn_high)
set centre_high = "$&centre"

* ---- figures ----------------------------------------------------------------------------------
* Vectors live in the plot of their analysis, so the centres are carried as variables.
let centre_low_mv  = 1e3 * ($centre_low)
let centre_high_mv = 1e3 * ($centre_high)
let lsb_mv         = 1e3 * (($centre_low) - ($centre_high)) / 127
echo "centre_low_mv = $&centre_low_mv"
echo "centre_high_mv = $&centre_high_mv"
echo "lsb_mv = $&lsb_mv"
.endc
.end
