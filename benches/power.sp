* Siatrim supply power bench
* ==============================================================================================
* power.sp  supply power after calibration, clock stopped, tone on
* ==============================================================================================
.include ../spice/siatrim.spice
.include fixture_whole.inc

* ---- timeline (s) -------------------------------------------------------------------------
.param ten   = 0.225u
.param tstop = 9.9u
.param tend  = 12.4u
.param atone = 5m
.param ftone = 2e6
.csparam tend = {tend}
.csparam vsup = {vdd}

* ---- source: the tone alone ----------------------------------------------------------------
btone vid 0 v = {atone} * sin(2 * pi * {ftone} * (time - 0.215u))

* ---- control inputs ------------------------------------------------------------------------
ven  enin 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
xen  en   enin vddb 0 sg13g2_buf_1
xld  load     vddb 0 sg13g2_tielo
xci6 code_in6 vddb 0 sg13g2_tielo
xci5 code_in5 vddb 0 sg13g2_tielo
xci4 code_in4 vddb 0 sg13g2_tielo
xci3 code_in3 vddb 0 sg13g2_tielo
xci2 code_in2 vddb 0 sg13g2_tielo
xci1 code_in1 vddb 0 sg13g2_tielo
xci0 code_in0 vddb 0 sg13g2_tielo

.control
set noaskquit
save done i(vdd) i(vref)
tran 2n $&tend 0 10n

* four tone periods from 0.6 us after done; the reference current counts as drawn from vdd
let vh = vsup / 2
meas tran tdone when v(done)=$&vh rise=1
let tfrom = tdone + 0.6e-6
let tto = tfrom + 2e-6
meas tran ivdd avg i(vdd) from=$&tfrom to=$&tto
meas tran ivref avg i(vref) from=$&tfrom to=$&tto
let p_uw = -(ivdd + ivref) * vsup * 1e6
print p_uw
.endc
.end
