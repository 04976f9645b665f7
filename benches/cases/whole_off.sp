* Siatrim whole-circuit case: off after a calibration
* ==============================================================================================
* whole_off.sp  dout and supply current with en low and the clock stopped
* ==============================================================================================
.include ../../spice/siatrim.spice
.include ../fixture_whole.inc

* ---- timeline (s) -------------------------------------------------------------------------
* Calibration ends at 7.6 us, the clock stops at 7.9 us and en falls at 8.225 us; the off window
* starts 1 us later. The tone stays on, so that dout must hold low against an input.
.param ten   = 0.225u
.param tstop = 9.9u
.param tdis  = 10.225u
.param tw1   = 11.225u
.param tw2   = 12.225u
.param atone = 5m
.param ftone = 2e6
.csparam tw1 = {tw1}
.csparam tw2 = {tw2}
.csparam vh  = {vdd / 2}

* ---- source: the tone alone ----------------------------------------------------------------
btone vid 0 v = {atone} * sin(2 * pi * {ftone} * (time - 0.215u))

* ---- control inputs ------------------------------------------------------------------------
ven  enin 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd} {tdis} {vdd} {tdis + 2n} 0)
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
save done dout i(vdd)
tran 2n $&tw2 0 10n

* a calibration must have ended before en fell: dout_mv uses tdone, so a run without done fails
meas tran tdone when v(done)=$&vh rise=1

* off window: the IP's own supply pin; the reference current, sunk to vss while off, is the
* bench's and is not counted. dout is taken as |dout| so that a reading below zero can't pass
* as low.
let dabs = abs(v(dout))
meas tran dmax max dabs from=$&tw1 to=$&tw2
meas tran ioff avg i(vdd) from=$&tw1 to=$&tw2
let dout_mv = dmax * 1e3 + 0 * tdone
let i_off_na = -ioff * 1e9
print dout_mv i_off_na
.endc
.end
