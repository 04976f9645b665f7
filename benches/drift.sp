* Siatrim drift bench: one run of one mismatch sample
* ==============================================================================================
* drift.sp  calibrate or restore a code, then the offset ramp
* ==============================================================================================
* benches/drift.sh runs this netlist three times in three ngspice sessions and appends .temp
* and the parameters restore and bit6 .. bit0 (code_in, MSB first) to each. Nothing else
* differs between the runs, so the kit draws the same mismatch for every instance.
.include ../spice/siatrim.spice
.include fixture_whole.inc

* ---- timeline (s) -------------------------------------------------------------------------
* As in the whole bench: a restore is done within 2 us, so the restore runs keep the same
* timeline and hold the code under the running clock until tstop.
.param ten   = 0.225u
.param tdc   = 9.8u
.param tstop = 9.9u
.param t1    = 10.12u
.param t2    = 12.12u
.param t3    = 16.13u
.param t4    = 20.13u
.param atone = 5m
.param ftone = 2e6
.param vdc   = 2m
.param vramp = 2m
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam vh = {vdd / 2}

* ---- source: tone, then the offset ramp up and down ----------------------------------------
btone tone 0 v = {atone} * sin(2 * pi * {ftone} * (time - {t1})) * u({t2} - time)
vlev  vid  tone pwl(0 {vdc} {tdc} {vdc} {tdc + 10n} 0 {t1} 0 {t2} 0 {t2 + 10n} {-vramp}
+ {t3} {vramp} {t4} {-vramp})

* ---- control inputs ------------------------------------------------------------------------
* load and code_in come from sources through kit buffers, so that a calibration and a restore
* differ in source values alone and not in instances.
ven  enin 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
xen  en   enin vddb 0 sg13g2_buf_1
vld  ldin 0 {vdd * restore}
xld  load ldin vddb 0 sg13g2_buf_1
vci6 cin6 0 {vdd * bit6}
vci5 cin5 0 {vdd * bit5}
vci4 cin4 0 {vdd * bit4}
vci3 cin3 0 {vdd * bit3}
vci2 cin2 0 {vdd * bit2}
vci1 cin1 0 {vdd * bit1}
vci0 cin0 0 {vdd * bit0}
xci6 code_in6 cin6 vddb 0 sg13g2_buf_1
xci5 code_in5 cin5 vddb 0 sg13g2_buf_1
xci4 code_in4 cin4 vddb 0 sg13g2_buf_1
xci3 code_in3 cin3 vddb 0 sg13g2_buf_1
xci2 code_in2 cin2 vddb 0 sg13g2_buf_1
xci1 code_in1 cin1 vddb 0 sg13g2_buf_1
xci0 code_in0 cin0 vddb 0 sg13g2_buf_1

.control
set noaskquit
save en done dout op on vid code6 code5 code4 code3 code2 code1 code0
tran 2n $&t4 0 10n

* data file for whole_post.py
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
