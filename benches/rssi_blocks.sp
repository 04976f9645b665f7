* Siatrim rssi block bench
* ==============================================================================================
* rssi_blocks.sp  detector laws, a stage's limit and the summing load's response
* ==============================================================================================
* Bias from lim_bias (iref 10 uA with 10 Mohm beside it). A lim_stage with its inputs tied to its
* outputs on ibp3 gives a stage's output level (cm). Each detector sits as in the chain: rssi_det
* at the stage output level on ibp3, rssi_det_att at the chain's input level (vcm) on ibp2, each
* output into the diode of an rssi_mirror of its own, whose copy runs into 0.5 V, through a source
* that reads the current. A lim_stage on ibp2, loaded by the next one on ibp4, is driven about cm
* for its limit. The summed current enters a third rssi_mirror, whose copy drives rssi_load with
* the ADC's 1 pF and 1 Mohm: the load's figures include the mirror's copy ratio.
* The detectors, the mirror and the stages are leaves inside lim_chain, whose drawn netlist does
* not keep them, so their schematics are included here; the bench drops the copies that the
* sign-off netlist already defines.
.include ../build/xschem/lim_stage.spice
.include ../build/xschem/lim_stage1.spice
.include ../build/xschem/rssi_det.spice
.include ../build/xschem/rssi_det_att.spice
.include ../build/xschem/rssi_mirror.spice
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
rref vdd iref 10meg
xbias vdd vss iref pd ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibdac ibsl vcm lim_bias
xtl1 pd vdd vss sg13g2_tielo

* ---- stage output level ------------------------------------------------------------------------
xcm vdd vss cm cm cm cm ibp3 lim_stage

* ---- detectors ---------------------------------------------------------------------------------
vdet vd 0 dc 0
edp dp cm vd 0 0.5
edn dn cm vd 0 -0.5
xdet vdd vss dp dn ibp3 dout rssi_det
vdo dout dsum dc 0
xmd vdd vss dsum dcopy rssi_mirror
vdc dcopy 0 dc 0.5

x1 vdd vss vcm vcm r1p r1n ibp1 lim_stage1
vatt va 0 dc 0
eap ap vcm va 0 0.5
ean an vcm va 0 -0.5
xatt vdd vss ap an ibp2 aout rssi_det_att
vao aout asum dc 0
xma vdd vss asum acopy rssi_mirror
vac acopy 0 dc 0.5

* ---- one stage, loaded by the next -------------------------------------------------------------
vstg vs 0 dc 0
esp sp cm vs 0 0.5
esn sn cm vs 0 -0.5
xstg vdd vss sp sn o2p o2n ibp2 lim_stage
xnext vdd vss o2p o2n o3p o3n ibp4 lim_stage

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

dc vdet -0.4 0.4 4m
let idet = i(vdo)
wrdata det.txt idet

dc vatt -0.4 0.4 4m
let iatt = i(vao)
wrdata att.txt iatt

dc vstg -0.4 0.4 4m
let vout = v(o2p) - v(o2n)
wrdata stage.txt vout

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
