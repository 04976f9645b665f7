* ==============================================================================================
* fixture_rssi.inc  the chain with its rssi load, between in_sw and its real loads
* ==============================================================================================
* Shared by rssi_chain and rssi_sweep; not a bench of its own. The deck supplies vamp, the tone's
* peak level: a differential tone of 2 MHz on top of the DC input vin.
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
rref vdd iref 10meg
* The reference's own pin and line, 1 pF: without it the long transient at ss_0C_1v08 stopped
* on a time step too small at iref once the comparator was drawn.
cref iref vss 1p
xbias vdd vss iref pd ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibdac ibsl vcm lim_bias

* ---- source: DC and tone a side, 1 kohm each, common mode from vcm ---------------------------
.param vin=0 tone=2e6
ecm scm 0 vcm 0 1
btp tp scm v = 0.5*v(amp)*sin(2*pi*tone*time)
btn tn scm v = -0.5*v(amp)*sin(2*pi*tone*time)
vdp sp tp dc {vin/2} ac 0.5
vdn sn tn dc {-vin/2} ac -0.5
rsp sp inp 1k
rsn sn inn 1k

* ---- chain, its summing load and the ADC's input ---------------------------------------------
xsw vdd vss inp inn vcm cal calb ip in in_sw
xchain vdd vss ip in op1 on1 op on ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 rsum lim_chain
xload vss rsum rssi rssi_load
cadc rssi vss 1p
radc rssi vss 1meg

* ---- trim DAC at code 64, comparator and slicer on stage 6 ------------------------------------
xdac vdd vss op1 on1 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 cal kick ibdac trim_dac
xcmp vdd vss op on cmp_clk cmpcal cmp cmp_sa
xsl vdd vss op on ibsl pd dout slicer
* wires between the blocks, as in the top cell
.include ../spice/wireload_core.spice
xdl dinv dout vdd vss sg13g2_inv_1
cdl dinv 0 10f

* limiting mode: cal = 0, pd = 0, comparator clock idle low, its filter off the chain
xtl1 pd vdd vss sg13g2_tielo
xtl2 cal vdd vss sg13g2_tielo
xth1 calb vdd vss sg13g2_tiehi
xtl3 cmp_clk vdd vss sg13g2_tielo
xtl14 cmpcal vdd vss sg13g2_tielo
xtlk kick vdd vss sg13g2_tielo

* code 64: code[6:4] = 4 sets t0 to t3; t4 to t6 and the bits are 0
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
