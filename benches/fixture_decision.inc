* ==============================================================================================
* fixture_decision.inc  the chain, trim DAC and comparator as in calibration
* ==============================================================================================
* The chain between in_sw and its loads, with the trim DAC and cmp_sa as in calibration (cal
* high on both; in_sw stays connected so the source vdp sets the input). The including deck sets
* .param codea, codeb (code before and after tswitch) and tswitch.
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
rref vdd iref 10meg
xbias vdd vss iref pd ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibdac ibsl vcm lim_bias

* ---- source: 1 kohm a side, common mode from vcm ----------------------------------------------
ecm scm 0 vcm 0 1
vdp sp scm dc 0
vdn sn scm dc 0
rsp sp inp 1k
rsn sn inn 1k

* ---- chain and its loads -----------------------------------------------------------------------
xsw vdd vss inp inn vcm swcal swcalb ip in in_sw
xchain vdd vss ip in op1 on1 op on ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 rsum lim_chain
* rssi: the summing load on the chain's detector current, and an ADC input on rssi
xrl vss rsum rssi rssi_load
cadc rssi 0 1p
radc rssi 0 1meg
xdac vdd vss op1 on1 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 cal kick ibdac trim_dac
xcmp vdd vss op on cmp_clk cal cmp cmp_sa
ccmp cmp 0 5f
xsl vdd vss op on ibsl pd dout slicer
* wires between the blocks, as in the top cell
.include ../spice/wireload_core.spice
xdl dinv dout vdd vss sg13g2_inv_1
cdl dinv 0 10f

* ---- logic levels ------------------------------------------------------------------------------
* in_sw connected (its cal low), DAC and comparator in calibration mode; the operating point
* settles the DAC's gate node, so its start-up kick stays low.
xtl1 pd vdd vss sg13g2_tielo
xtl2 swcal vdd vss sg13g2_tielo
xth1 swcalb vdd vss sg13g2_tiehi
xth2 cal vdd vss sg13g2_tiehi
xtl3 kick vdd vss sg13g2_tielo

* ---- comparator clock and code, through kit cells ----------------------------------------------
* cmp_clk high from each falling clock edge to the next rising one (350-600 ns, period 500 ns);
* the code changes on the rising edge at 1.6 us, as the search sets it.
vck ckin 0 pulse(0 {vdd} 350n 2n 2n 248n 500n)
xbck cmp_clk ckin vdd vss sg13g2_buf_4
.func therm(c, k) {floor(c / 16) > k ? 1 : 0}
.func bit(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}
vt6 nt6 0 pwl(0 {vdd*therm(codea,6)} {tswitch} {vdd*therm(codea,6)} {tswitch+200p} {vdd*therm(codeb,6)})
vt5 nt5 0 pwl(0 {vdd*therm(codea,5)} {tswitch} {vdd*therm(codea,5)} {tswitch+200p} {vdd*therm(codeb,5)})
vt4 nt4 0 pwl(0 {vdd*therm(codea,4)} {tswitch} {vdd*therm(codea,4)} {tswitch+200p} {vdd*therm(codeb,4)})
vt3 nt3 0 pwl(0 {vdd*therm(codea,3)} {tswitch} {vdd*therm(codea,3)} {tswitch+200p} {vdd*therm(codeb,3)})
vt2 nt2 0 pwl(0 {vdd*therm(codea,2)} {tswitch} {vdd*therm(codea,2)} {tswitch+200p} {vdd*therm(codeb,2)})
vt1 nt1 0 pwl(0 {vdd*therm(codea,1)} {tswitch} {vdd*therm(codea,1)} {tswitch+200p} {vdd*therm(codeb,1)})
vt0 nt0 0 pwl(0 {vdd*therm(codea,0)} {tswitch} {vdd*therm(codea,0)} {tswitch+200p} {vdd*therm(codeb,0)})
vb3 nb3 0 pwl(0 {vdd*bit(codea,3)} {tswitch} {vdd*bit(codea,3)} {tswitch+200p} {vdd*bit(codeb,3)})
vb2 nb2 0 pwl(0 {vdd*bit(codea,2)} {tswitch} {vdd*bit(codea,2)} {tswitch+200p} {vdd*bit(codeb,2)})
vb1 nb1 0 pwl(0 {vdd*bit(codea,1)} {tswitch} {vdd*bit(codea,1)} {tswitch+200p} {vdd*bit(codeb,1)})
vb0 nb0 0 pwl(0 {vdd*bit(codea,0)} {tswitch} {vdd*bit(codea,0)} {tswitch+200p} {vdd*bit(codeb,0)})
xbt6 t6 nt6 vdd vss sg13g2_buf_4
xbt5 t5 nt5 vdd vss sg13g2_buf_4
xbt4 t4 nt4 vdd vss sg13g2_buf_4
xbt3 t3 nt3 vdd vss sg13g2_buf_4
xbt2 t2 nt2 vdd vss sg13g2_buf_4
xbt1 t1 nt1 vdd vss sg13g2_buf_4
xbt0 t0 nt0 vdd vss sg13g2_buf_4
xbb3 b3 nb3 vdd vss sg13g2_buf_2
xbb2 b2 nb2 vdd vss sg13g2_buf_1
xbb1 b1 nb1 vdd vss sg13g2_buf_1
xbb0 b0 nb0 vdd vss sg13g2_buf_1

