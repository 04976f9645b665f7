* Siatrim rssi block bench
* ==============================================================================================
* rssi_blocks.sp  detector laws, a stage's limit and the summing load's response
* ==============================================================================================
* Bias from lim_bias (iref 10 uA with 10 Mohm beside it). A lim_stage with its inputs tied to its
* outputs on ibp3 gives a stage's output level (cm). A lim_stage on ibp2, loaded by the next one
* on ibp4 and by an rssi_det on ibp3, is driven about cm: its limit, and the detector's law against
* the differential output that it reads in the chain, whose common mode falls as the stage limits
* (the detector's full current is 1.6 % higher there than about a fixed cm at tt). rssi_det_att
* sits at the chain's input level (vcm) on ibp2. Each detector's output runs into the diode of
* an rssi_mirror of its own, whose copy runs into 0.5 V, through a source that reads the current.
* Each of those diodes also takes 4 uA from a bench source (the other detectors' summed current
* near the middle of the range), so that it holds the drains where the chain's mirror holds
* them: on its own current alone it sits about 0.12 V lower, and a detector's current at rest is
* 7 % higher there. lim_stage1 on ibp1 is driven about vcm into the trim DAC at code 64 and a
* lim_stage on ibp5, as in the chain: the DAC's current in its loads raises its gain and starves
* them sooner. The summed current enters a third rssi_mirror, whose copy drives rssi_load with
* the ADC's 1 pF and 1 Mohm: the load's figures include the mirror's copy ratio.
* The detectors, the mirror and the stages are leaves inside lim_chain, whose drawn netlist does
* not keep them, so their schematics are included here; the bench drops the copies that the
* sign-off netlist already defines.
.include ../build/xschem/lim_stage.spice
.include ../build/xschem/lim_stage1.spice
.include ../build/xschem/rssi_det.spice
.include ../build/xschem/rssi_det_att.spice
.include ../build/xschem/rssi_mirror.spice
.param isum_others=4u
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
rref vdd iref 10meg
xbias vdd vss iref pd ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibdac ibsl vcm lim_bias
xtl1 pd vdd vss sg13g2_tielo

* ---- stage output level ------------------------------------------------------------------------
xcm vdd vss cm cm cm cm ibp3 lim_stage

* ---- one stage, loaded by the next and by a detector --------------------------------------------
vstg vs 0 dc 0
esp sp cm vs 0 0.5
esn sn cm vs 0 -0.5
xstg vdd vss sp sn o2p o2n ibp2 lim_stage
xnext vdd vss o2p o2n o3p o3n ibp4 lim_stage
xdet vdd vss o2p o2n ibp3 dout rssi_det
vdo dout dsum dc 0
xmd vdd vss dsum dcopy rssi_mirror
ixd vdd dsum dc {isum_others}
vdc dcopy 0 dc 0.5

* ---- attenuated detector at the input level ----------------------------------------------------
vatt va 0 dc 0
eap ap vcm va 0 0.5
ean an vcm va 0 -0.5
xatt vdd vss ap an ibp2 aout rssi_det_att
vao aout asum dc 0
xma vdd vss asum acopy rssi_mirror
ixa vdd asum dc {isum_others}
vac acopy 0 dc 0.5

* ---- stage 1 with the trim DAC at code 64, loaded by a stage -----------------------------------
vfirst vf 0 dc 0
efp fp vcm vf 0 0.5
efn fn vcm vf 0 -0.5
x1 vdd vss fp fn f1p f1n ibp1 lim_stage1
xf2 vdd vss f1p f1n f2p f2n ibp5 lim_stage
xdac vdd vss f1p f1n t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 cal kick ibdac trim_dac
xtl2 cal vdd vss sg13g2_tielo
xtlk kick vdd vss sg13g2_tielo
xth3 t0 vdd vss sg13g2_tiehi
xth4 t1 vdd vss sg13g2_tiehi
xth5 t2 vdd vss sg13g2_tiehi
xth6 t3 vdd vss sg13g2_tiehi
xtl7 t4 vdd vss sg13g2_tielo
xtl8 t5 vdd vss sg13g2_tielo
xtl9 t6 vdd vss sg13g2_tielo
xtl10 b3 vdd vss sg13g2_tielo
xtl11 b2 vdd vss sg13g2_tielo
xtl12 b1 vdd vss sg13g2_tielo
xtl13 b0 vdd vss sg13g2_tielo

* ---- summing load with the ADC's input ---------------------------------------------------------
iload vdd isum dc 0 ac 1
xml vdd vss isum rsum rssi_mirror
xload vss rsum rssi rssi_load
cadc rssi vss 1p
radc rssi vss 1meg

.control
set noaskquit
set wr_singlescale
set wr_vecnames
op
let vcm_mv = 1e3 * v(vcm)
let cm_mv = 1e3 * v(cm)
echo "vcm_mv = $&vcm_mv"
echo "cm_mv = $&cm_mv"
let det_drain_mv = 1e3 * v(dsum)
echo "det_drain_mv = $&det_drain_mv"

dc vstg -0.4 0.4 1m
let vout = v(o2p) - v(o2n)
let idet = i(vdo)
wrdata stage.txt vout
wrdata det.txt vout idet

dc vatt -0.4 0.4 4m
let iatt = i(vao)
wrdata att.txt iatt

dc vfirst -0.4 0.4 1m
let vout1 = v(f1p) - v(f1n)
wrdata stage1.txt vout1

dc iload 0 12u 0.5u
let vload = v(rssi)
wrdata load_dc.txt vload

* small signal at a summed current near the middle of the range
alter iload dc = 5u
op
ac dec 10 1e4 1e7
let re_z = real(v(rssi))
let im_z = imag(v(rssi))
wrdata load_ac.txt re_z im_z
.endc
.end
