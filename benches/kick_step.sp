* Siatrim trim DAC kick bench
* ==============================================================================================
* kick_step.sp  step response of the DAC's start-up kick
* ==============================================================================================
.include ../spice/lim_chain.spice

* ---- timeline (s) -------------------------------------------------------------------------
* The bias starts with the kick at ton and the kick is held on to the end, so that the loop runs
* alone. iref steps up 5 % at tstep, a step of 6.35 units on the DAC's full scale.
.param ton   = 0.1u
.param tstep = 2u
.param tend  = 3.5u
.param istep = 0.5u
.csparam ton   = {ton}
.csparam tstep = {tstep}
.csparam tpre  = {tstep - 10n}
.csparam tend  = {tend}
.csparam tfin  = {tend - 10n}

* ---- supplies and reference ----------------------------------------------------------------
vdd  vdd  0 {vdd}
vss  vss  0 0
iref vdd  iref pwl(0 10u {tstep} 10u {tstep + 10n} {10u + istep})
rref vdd  iref 10meg

* ---- bias, chain and DAC, code 83 ----------------------------------------------------------
xbias vdd vss iref pd ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibdac ibsl vcm
+ lim_bias
ecm  scm 0 vcm 0 1
rsp  scm inp 1k
rsn  scm inn 1k
xsw  vdd vss inp inn vcm cal calb ip in in_sw
xchain vdd vss ip in op1 on1 op on ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibn1 ibn2 ibn3 ibn4 ibn5 ibn6
+ lim_chain
xdac vdd vss op1 on1 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 cal kick ibdac trim_dac
xcmp vdd vss op on cmpclk cal cmp cmp_sa
xsl  vdd vss op on ibsl pd dout slicer

* ---- logic levels through kit cells --------------------------------------------------------
vpd  npd 0 pwl(0 0 {ton} 0 {ton + 0.2n} {vdd})
xipd pd   npd vdd vss sg13g2_inv_1
vkk  nkk 0 pwl(0 {vdd} {ton} {vdd} {ton + 0.2n} 0)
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
meas tran ifinal find ielem at=$&tfin
meas tran ipeak  max  ielem from=$&tstep to=$&tfin
meas tran ilow   min  ielem from=$&tstep to=$&tfin
let step_units      = 127 * (ifinal - ipre) / ipre
let overshoot_units = 127 * (ipeak - ifinal) / ipre
let undershoot_units = 127 * (ipre - ilow) / ipre
let settle_err_units = 127 * abs(ifinal - ipre) / ipre
echo "step_units = $&step_units"
echo "overshoot_units = $&overshoot_units"
echo "undershoot_units = $&undershoot_units"

* start-up: from the bias's start to the step
meas tran istart max ielem from=$&ton to=$&tpre
let startup_overshoot_units = 127 * (istart - ipre) / ipre
echo "startup_overshoot_units = $&startup_overshoot_units"
.endc
.end
