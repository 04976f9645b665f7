* ==============================================================================================
* fixture_chain.inc  the chain between in_sw and its real loads
* ==============================================================================================
* Shared by chain_ac, chain_op, trim, trim_mc, noise and decision_noise; not a bench of its own.
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
rref vdd iref 10meg
xbias vdd vss iref pd ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibdac ibsl vcm lim_bias
* source: differential vd (ac 1 across it), common mode from vcm
ecm scm 0 vcm 0 1
vdp sp scm dc {vin/2} ac 0.5
vdn sn scm dc {-vin/2} ac -0.5
rsp sp inp 1k
rsn sn inn 1k
xsw vdd vss inp inn vcm cal calb ip in in_sw
xchain vdd vss ip in op1 on1 op on ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 rsum lim_chain
* rssi: the summing load on the chain's detector current, and an ADC input on rssi
xrl vss rsum rssi rssi_load
cadc rssi 0 1p
radc rssi 0 1meg
xdac vdd vss op1 on1 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 cal kick ibdac trim_dac
xcmp vdd vss op on cmp_clk cmpcal cmp cmp_sa
xsl vdd vss op on ibsl pd dout slicer
* wires between the blocks, as in the top cell
.include ../spice/wireload_core.spice
xdl dinv dout vdd vss sg13g2_inv_1
cdl dinv 0 10f
* logic levels: limiting mode (cal = 0, pd = 0, comparator clock idle low)
xtl1 pd vdd vss sg13g2_tielo
xtl2 cal vdd vss sg13g2_tielo
xth1 calb vdd vss sg13g2_tiehi
xtl3 cmp_clk vdd vss sg13g2_tielo
* cmp_sa's filter switched by its own cal, apart from in_sw's, so that the source stays on the
* chain: filt = 1 puts the filter on op/on (the noise estimate), 0 leaves the limiting-mode load
.param filt=0
vfl nfl 0 {vdd*(1-filt)}
xifl cmpcal nfl vdd vss sg13g2_inv_1
* trim code from bench sources through kit inverters, as the logic's cells would drive it:
* t0..t6 the thermometer of code[6:4] (tk = 1 when code[6:4] > k), b3..b0 = code[3:0]
.param vin=0 code=64
vt6 nt6 0 {floor(code/16) > 6 ? 0 : vdd}
vt5 nt5 0 {floor(code/16) > 5 ? 0 : vdd}
vt4 nt4 0 {floor(code/16) > 4 ? 0 : vdd}
vt3 nt3 0 {floor(code/16) > 3 ? 0 : vdd}
vt2 nt2 0 {floor(code/16) > 2 ? 0 : vdd}
vt1 nt1 0 {floor(code/16) > 1 ? 0 : vdd}
vt0 nt0 0 {floor(code/16) > 0 ? 0 : vdd}
vb3 nb3 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
vb2 nb2 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
vb1 nb1 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
vb0 nb0 0 {vdd*(1 - code + 2*floor(code/2))}
xit6 t6 nt6 vdd vss sg13g2_inv_1
xit5 t5 nt5 vdd vss sg13g2_inv_1
xit4 t4 nt4 vdd vss sg13g2_inv_1
xit3 t3 nt3 vdd vss sg13g2_inv_1
xit2 t2 nt2 vdd vss sg13g2_inv_1
xit1 t1 nt1 vdd vss sg13g2_inv_1
xit0 t0 nt0 vdd vss sg13g2_inv_1
xib3 b3 nb3 vdd vss sg13g2_inv_1
xib2 b2 nb2 vdd vss sg13g2_inv_1
xib1 b1 nb1 vdd vss sg13g2_inv_1
xib0 b0 nb0 vdd vss sg13g2_inv_1
* start-up kick held low: the bias has settled long before any analysis here
xtlk kick vdd vss sg13g2_tielo
