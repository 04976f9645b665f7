* Siatrim trim DAC kick bench
* ==============================================================================================
* kick_step.sp  step response of the DAC's start-up kick
* ==============================================================================================
.include ../spice/lim_chain.spice

* ---- timeline (s) -------------------------------------------------------------------------
* The bias starts with the kick at ton. The kick is held on past its own cycle, so that its
* response to a 5 % step of iref at tstep shows alone (a step of about 6 units on the DAC's full
* scale), and released at trel. A restore's done comes two cycles, 1 us, after the release.
.param ton   = 0.1u
.param tstep = 0.8u
.param trel  = 1.3u
.param tend  = 3.3u
.param istep = 0.5u
.csparam ton   = {ton}
.csparam tstep = {tstep}
.csparam tpre  = {tstep - 10n}
.csparam trel  = {trel}
.csparam thold = {trel - 10n}
.csparam tdone = {trel + 1u}
.csparam tend  = {tend}
.csparam tfin  = {tend - 10n}

* ---- supplies and reference ----------------------------------------------------------------
vdd  vdd  0 {vdd}
vss  vss  0 0
iref vdd  iref pwl(0 10u {tstep} 10u {tstep + 10n} {10u + istep})
rref vdd  iref 10meg

* ---- bias, chain and DAC, code 83 ----------------------------------------------------------
xbias vdd vss iref pd ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibdac ibsl vcm
+ lim_bias
ecm  scm 0 vcm 0 1
rsp  scm inp 1k
rsn  scm inn 1k
xsw  vdd vss inp inn vcm cal calb ip in in_sw
xchain vdd vss ip in op1 on1 op on ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 rsum
+ lim_chain
* rssi: the summing load on the chain's detector current, and an ADC input on rssi
xrl vss rsum rssi rssi_load
cadc rssi 0 1p
radc rssi 0 1meg
xdac vdd vss op1 on1 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 cal kick ibdac trim_dac
xcmp vdd vss op on cmpclk cal cmp cmp_sa
xsl  vdd vss op on ibsl pd dout slicer
* wires between the blocks, as in the top cell
.include ../spice/wireload_core.spice

* ---- logic levels through kit cells --------------------------------------------------------
vpd  npd 0 pwl(0 0 {ton} 0 {ton + 0.2n} {vdd})
xipd pd   npd vdd vss sg13g2_inv_1
vkk  nkk 0 pwl(0 {vdd} {ton} {vdd} {ton + 0.2n} 0 {trel} 0 {trel + 0.2n} {vdd})
xikk kick nkk vdd vss sg13g2_inv_1
xcal cal    vdd vss sg13g2_tielo
xcb  calb   vdd vss sg13g2_tiehi
xclk cmpclk vdd vss sg13g2_tielo
xt0  t0 vdd vss sg13g2_tiehi
xt1  t1 vdd vss sg13g2_tiehi
xt2  t2 vdd vss sg13g2_tiehi
xt3  t3 vdd vss sg13g2_tiehi
xt4  t4 vdd vss sg13g2_tiehi
xt5  t5 vdd vss sg13g2_tielo
xt6  t6 vdd vss sg13g2_tielo
xb3  b3 vdd vss sg13g2_tielo
xb2  b2 vdd vss sg13g2_tielo
xb1  b1 vdd vss sg13g2_tiehi
xb0  b0 vdd vss sg13g2_tiehi

.control
set noaskquit
save @n.xdac.xmu0.nsg13_lv_nmos[ids]
tran 2n $&tend 0 5n

* ---- element 0's current in units of the full scale ------------------------------------------
* Element 0 (16 units) always flows, so its current tracks the full scale (127 units).
let ielem = @n.xdac.xmu0.nsg13_lv_nmos[ids]
meas tran ipre   find ielem at=$&tpre
meas tran ihold  find ielem at=$&thold
meas tran idone  find ielem at=$&tdone
meas tran ifinal find ielem at=$&tfin
meas tran ipeak  max  ielem from=$&tstep to=$&thold
meas tran ilow   min  ielem from=$&tstep to=$&thold

* the kick's own step response, against its level just before the release; the window's peak
* includes its end, which meas max reads between time points only
if ipeak < ihold
  let ipeak = ihold
end
let step_units       = 127 * (ihold - ipre) / ipre
let overshoot_units  = 127 * (ipeak - ihold) / ipre
let undershoot_units = 127 * (ipre - ilow) / ipre
echo "step_units = $&step_units"
echo "overshoot_units = $&overshoot_units"
echo "undershoot_units = $&undershoot_units"

* the release: the kick's level against the diode's, and what is left at a restore's done
let release_units = 127 * (ihold - ifinal) / ifinal
let done_units    = 127 * (idone - ifinal) / ifinal
echo "release_units = $&release_units"
echo "done_units = $&done_units"

* the diode after the release: its excursion past the final value on the far side of the release
* step, which a ringing settle would show
meas tran iafter_max max ielem from=$&trel to=$&tfin
meas tran iafter_min min ielem from=$&trel to=$&tfin
if release_units < 0
  let past_units = 127 * (iafter_max - ifinal) / ifinal
else
  let past_units = -127 * (iafter_min - ifinal) / ifinal
end
echo "release_past_units = $&past_units"
.endc
.end
