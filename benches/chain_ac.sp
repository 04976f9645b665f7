* Siatrim chain small-signal bench
* ==============================================================================================
* chain_ac.sp  gain and bandwidth of the six stages
* ==============================================================================================
* lim_chain with the trim DAC at mid code (64) on op1/on1, in_sw before it (cal = 0, source
* connected), slicer and cmp_sa on stage 6 as in the top cell, bias from lim_bias (iref 10 uA from a
* current source with 10 Mohm beside it). Source: 1 kohm a side, common mode from vcm through a
* controlled source (the filter's common-mode loop). Logic levels from kit tie cells.
.include ../spice/lim_chain.spice
.include fixture_chain.inc
.control
set noaskquit
op
ac dec 20 1e4 1e9
let adiff = v(op) - v(on)
let g = db(adiff)
meas ac gain_db find g at=1e5
let gn = g - gain_db + 3
meas ac bw_hz when gn=0 fall=1
let bw_mhz = bw_hz / 1e6
print bw_mhz
.endc
.end
