* Siatrim whole-circuit case: enable pulsed low in mid-search
* ==============================================================================================
* whole_pulse.sp  a 100 ns low pulse on en restarts the calibration
* ==============================================================================================
.include ../../spice/siatrim.spice
.include ../fixture_whole.inc

* ---- timeline (s) -------------------------------------------------------------------------
* en falls at 3.675 us, during the decision on bit 4, and rises 100 ns later, both 75 ns from
* the nearest clock edge. The second calibration ends on the clock edge at 11.1 us.
.param ten   = 0.225u
.param toff  = 5.175u
.param ton   = 5.275u
.param tdc   = 14.8u
.param tstop = 14.9u
.param t1    = 15.12u
.param t2    = 17.12u
.param t3    = 19.13u
.param t4    = 21.13u
.param atone = 5m
.param ftone = 2e6
.param vdc   = 2m
.param vramp = 1m
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam vh = {vdd / 2}

* ---- source: tone and level through calibration, then the offset ramp ----------------------
btone tone 0 v = {atone} * sin(2 * pi * {ftone} * (time - {t1})) * u({t2} - time)
vlev  vid  tone pwl(0 {vdc} {tdc} {vdc} {tdc + 10n} 0 {t1} 0 {t2} 0 {t2 + 10n} {-vramp}
+ {t3} {vramp} {t4} {-vramp})

* ---- control inputs ------------------------------------------------------------------------
ven  enin 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd} {toff} {vdd} {toff + 2n} 0 {ton} 0 {ton + 2n} {vdd})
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
save en done dout op on vid code6 code5 code4 code3 code2 code1 code0
tran 2n $&t4 0 10n

* data file for the post
let phase = (time ge t1) + (time ge t2) + (time ge t3) + (time gt t4)
set wr_singlescale
set wr_vecnames
wrdata whole.txt en done dout op on vid phase

* held code
let last = length(time) - 1
let code = 64 * (code6[last] gt vh) + 32 * (code5[last] gt vh) + 16 * (code4[last] gt vh)
let code = code + 8 * (code3[last] gt vh) + 4 * (code2[last] gt vh) + 2 * (code1[last] gt vh)
let code = code + (code0[last] gt vh)
echo "code = $&code"
.endc
.end
