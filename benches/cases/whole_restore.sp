* Siatrim whole-circuit case: restore a stored code
* ==============================================================================================
* whole_restore.sp  load high at enable takes code_in without a search
* ==============================================================================================
.include ../../spice/siatrim.spice
.include ../fixture_whole.inc

* ---- timeline (s) -------------------------------------------------------------------------
* The clock runs to the end, so the code is shown held under a running clock. The final value is
* taken seven tone periods after done (3.5 us, about twenty of vg's time constants on the
* reference diode), so that both values see the tone at the same phase. From tend, a further 2 %
* of iref gives the units' law, read two tone periods later at tlaw.
.param ten   = 0.225u
.param tstop = 10u
.param tend  = 6.1u
.param tlaw  = 7.1u
.param ilaw  = 0.2u
.param atone = 5m
.param ftone = 2e6
.csparam tend  = {tend}
.csparam tlaw  = {tlaw}
.csparam tlaw1 = {tend - 10n}
.csparam tlaw2 = {tlaw - 10n}
.csparam tlate = {7 / ftone}
.csparam vh    = {vdd / 2}

* ---- source: the tone alone ----------------------------------------------------------------
btone vid 0 v = {atone} * sin(2 * pi * {ftone} * (time - 0.215u))

* ---- reference step for the units' law -----------------------------------------------------
ilaw vref iref pwl(0 0 {tend} 0 {tend + 10n} {ilaw})

* ---- control inputs: load high, code_in = 83 (1010011) -------------------------------------
.csparam code_in = 83
ven  enin 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
xen  en   enin vddb 0 sg13g2_buf_1
xld  load     vddb 0 sg13g2_tiehi
xci6 code_in6 vddb 0 sg13g2_tiehi
xci5 code_in5 vddb 0 sg13g2_tielo
xci4 code_in4 vddb 0 sg13g2_tiehi
xci3 code_in3 vddb 0 sg13g2_tielo
xci2 code_in2 vddb 0 sg13g2_tielo
xci1 code_in1 vddb 0 sg13g2_tiehi
xci0 code_in0 vddb 0 sg13g2_tiehi

.control
set noaskquit
save en done code6 code5 code4 code3 code2 code1 code0 rssi
save xtop.xdac.vg vref#branch
tran 2n $&tlaw 0 10n

meas tran tdone trig v(en) val=$&vh rise=1 targ v(done) val=$&vh rise=1
let t_done_us = tdone * 1e6
meas tran tdone_abs when v(done)=$&vh rise=1

* ---- the units' law from the reference diode -----------------------------------------------
* Every element's current is the unit's at gate voltage vg, and the reference diode has the
* units' own finger and length, its current set by the bias's input current. Two settled points
* of vg, a whole number of tone periods apart, give gm/ID = ln(I2 / I1) / (vg2 - vg1). At
* ff_85C_1v32 the diode's share of the step is about 4 % below the input's, which reads the full
* scale's error about 6 % high there.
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

* ---- DAC full scale at done ------------------------------------------------------------------
* The full scale follows vg through the exponential form of that gm/ID; the error is counted in
* units of the final full scale (127 units).
let ielem = exp(gm_id * (vgate - vg_law1))
let tfinal = tdone_abs + tlate
meas tran ifinal find ielem at=$&tfinal
meas tran idone find ielem at=$&tdone_abs
let fs_done_units = 127 * (idone - ifinal) / ifinal
let fs_err_units = abs(fs_done_units)
echo "fs_done_units = $&fs_done_units"
echo "fs_err_units = $&fs_err_units"

* ---- rssi after the restore ------------------------------------------------------------------
* rssi starts from zero when pd falls. Its value at done is compared with its final value, seven
* tone periods later, so that both see the tone's ripple at one phase.
meas tran rssi_final find v(rssi) at=$&tfinal
meas tran rssi_at_done find v(rssi) at=$&tdone_abs
let rssi_done_mv = 1e3 * rssi_at_done
let rssi_end_mv = 1e3 * rssi_final
let rssi_done_err_mv = rssi_done_mv - rssi_end_mv
echo "rssi_done_mv = $&rssi_done_mv"
echo "rssi_end_mv = $&rssi_end_mv"
echo "rssi_done_err_mv = $&rssi_done_err_mv"

* held code at the end
let last = length(time) - 1
let code = 64 * (code6[last] gt vh) + 32 * (code5[last] gt vh) + 16 * (code4[last] gt vh)
let code = code + 8 * (code3[last] gt vh) + 4 * (code2[last] gt vh) + 2 * (code1[last] gt vh)
let code = code + (code0[last] gt vh)
let code_err = abs(code - code_in)
print t_done_us code code_err
.endc
.end
