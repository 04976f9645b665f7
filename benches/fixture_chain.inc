* Shared fixture of the chain benches (chain_ac, chain_op, trim, noise): the chain between in_sw and
* its real loads, biased by lim_bias. Included by each deck; not a bench of its own.
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
rref vdd iref 10meg
xbias vdd vss iref pd ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibdac ibsl vcm lim_bias
* source: differential vd (ac 1 across it), common mode from vcm
ecm scm 0 vcm 0 1
vdp sp scm dc {vin/2} ac 0.5
vdn sn scm dc {-vin/2} ac -0.5
rsp sp inp 1k
rsn sn inn 1k
xsw vdd vss inp inn vcm cal calb ip in in_sw
xchain vdd vss ip in op1 on1 op on ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 lim_chain
xdac vdd vss op1 on1 b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 cal calb ibdac trim_dac
xcmp vdd vss op on cmp_clk cmp cmp_sa
xsl vdd vss op on ibsl pd dout slicer
xdl dinv dout vdd vss sg13g2_inv_1
cdl dinv 0 10f
* logic levels: limiting mode (cal = 0, pd = 0, comparator clock idle low)
xtl1 pd vdd vss sg13g2_tielo
xtl2 cal vdd vss sg13g2_tielo
xth1 calb vdd vss sg13g2_tiehi
xtl3 cmp_clk vdd vss sg13g2_tielo
* trim code from bench sources through kit inverters, as the logic's cells would drive it
.param vin=0 c6=1 c5=0 c4=0 c3=0 c2=0 c1=0 c0=0
vc6 n6 0 {vdd*(1-c6)}
vc5 n5 0 {vdd*(1-c5)}
vc4 n4 0 {vdd*(1-c4)}
vc3 n3 0 {vdd*(1-c3)}
vc2 n2 0 {vdd*(1-c2)}
vc1 n1 0 {vdd*(1-c1)}
vc0 n0 0 {vdd*(1-c0)}
xi6 b6 n6 vdd vss sg13g2_inv_1
xi5 b5 n5 vdd vss sg13g2_inv_1
xi4 b4 n4 vdd vss sg13g2_inv_1
xi3 b3 n3 vdd vss sg13g2_inv_1
xi2 b2 n2 vdd vss sg13g2_inv_1
xi1 b1 n1 vdd vss sg13g2_inv_1
xi0 b0 n0 vdd vss sg13g2_inv_1
xj6 bb6 b6 vdd vss sg13g2_inv_1
xj5 bb5 b5 vdd vss sg13g2_inv_1
xj4 bb4 b4 vdd vss sg13g2_inv_1
xj3 bb3 b3 vdd vss sg13g2_inv_1
xj2 bb2 b2 vdd vss sg13g2_inv_1
xj1 bb1 b1 vdd vss sg13g2_inv_1
xj0 bb0 b0 vdd vss sg13g2_inv_1
