* Siatrim whole-circuit bench
* ==============================================================================================
* whole.sp  calibration, limiting and residual offset in one transient
* ==============================================================================================
.include ../spice/siatrim.spice
.include fixture_whole.inc

* ---- timeline (s) -------------------------------------------------------------------------
* The comparator decides on the clock's falling edges (0.35 us + k 0.5 us) on the output of its
* filter, released 250 ns before; the tone peaks at the input 105 ns before each decision, where
* the filter's window and the chain's delay weigh it most. A 2 mV level rides on the tone through
* calibration, so that a leak through in_sw would show as residual offset. From t4, a further 2 %
* of iref gives the units' law, read at tlaw.
.param ten   = 0.225u
.param tdc   = 9.8u
.param tstop = 9.9u
.param t1    = 10.12u
.param t2    = 12.12u
.param t3    = 14.13u
.param t4    = 16.13u
.param tlaw  = 17.13u
.param ilaw  = 0.2u
.param atone = 5m
.param ftone = 2e6
.param vdc   = 2m
.param vramp = 1m
.param tdec0 = 3.85u
.csparam tdec0 = {tdec0}
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam tlaw  = {tlaw}
.csparam tlaw1 = {t4 - 10n}
.csparam tlaw2 = {tlaw - 10n}
.csparam vh = {vdd / 2}

* ---- source: tone, then the offset ramp up and down ----------------------------------------
btone tone 0 v = {atone} * sin(2 * pi * {ftone} * (time - {t1})) * u({t2} - time)
vlev  vid  tone pwl(0 {vdc} {tdc} {vdc} {tdc + 10n} 0 {t1} 0 {t2} 0 {t2 + 10n} {-vramp}
+ {t3} {vramp} {t4} {-vramp})

* ---- reference step for the units' law -----------------------------------------------------
ilaw vref iref pwl(0 0 {t4} 0 {t4 + 10n} {ilaw})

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
save en done dout op on vid code6 code5 code4 code3 code2 code1 code0 cmp xtop.cmp_clk
save xtop.xdac.vg vref#branch
tran 2n $&tlaw 0 10n

* data file for the post
let phase = (time ge t1) + (time ge t2) + (time ge t3) + (time gt t4)
set wr_singlescale
set wr_vecnames
wrdata whole.txt en done dout op on vid phase
wrdata search.txt code6 code5 code4 code3 code2 code1 code0 cmp xtop.cmp_clk

* ---- the units' law from the reference diode -----------------------------------------------
* Every element's current is the unit's at gate voltage vg, and the reference diode has the
* units' own finger and length, its current set by the bias's input current. Two settled points
* of vg give gm/ID = ln(I2 / I1) / (vg2 - vg1). At ff_85C_1v32 the diode's share of the step is
* about 4 % below the input's, which reads the full scale's error about 6 % high there.
let vgate = v(xtop.xdac.vg)
let iin   = -i(vref)
meas tran vg_law1 find vgate at=$&tlaw1
meas tran vg_law2 find vgate at=$&tlaw2
meas tran in_law1 find iin at=$&tlaw1
meas tran in_law2 find iin at=$&tlaw2
let law_dvg = vg_law2 - vg_law1
if (in_law2 gt in_law1) and (law_dvg gt 0)
  let gm_id = ln(in_law2 / in_law1) / law_dvg
  print gm_id
else
  echo "error: vg did not follow the reference step; the full scale can't be read"
end

* ---- DAC full scale at each decision ---------------------------------------------------------
* The full scale follows vg through the exponential form of that gm/ID. The error is counted in
* units of the final full scale (127 units). Decision 0 is the comparator cycle that is not read,
* 1 is the MSB's, whose budget is a quarter unit; the later ones are printed beside it.
let ielem = exp(gm_id * (vgate - vg_law1))
meas tran ifinal find ielem at=$&t2
let later_worst = 0
let k = 0
while k < 12
  let td = tdec0 + k * 0.5e-6
  meas tran ik find ielem at=$&td
  let err = 127 * (ik - ifinal) / ifinal
  echo "decision $&k at $&td s: full scale $&err units from its final value"
  if k eq 1
    let msb_err = abs(err)
  end
  if k gt 1
    if abs(err) gt later_worst
      let later_worst = abs(err)
    end
  end
  let k = k + 1
end
let dac_fs_err_lsb = msb_err
let dac_fs_later_lsb = later_worst
echo "dac_fs_err_lsb = $&dac_fs_err_lsb"
echo "dac_fs_later_lsb = $&dac_fs_later_lsb"

* held code
let last = length(time) - 1
let code = 64 * (code6[last] gt vh) + 32 * (code5[last] gt vh) + 16 * (code4[last] gt vh)
let code = code + 8 * (code3[last] gt vh) + 4 * (code2[last] gt vh) + 2 * (code1[last] gt vh)
let code = code + (code0[last] gt vh)
echo "code = $&code"
.endc
.end
