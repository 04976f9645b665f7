* lim_chain_ac: gain and -3 dB bandwidth of the drawn chain
* ==============================================================================================
* lim_chain_ac.sp  gain and bandwidth of lim_chain as extracted
* ==============================================================================================
* The chain between the same neighbours as in the whole circuit: in_sw before it, the trim DAC
* at mid code on op1/on1, slicer and cmp_sa on stage 6, bias from lim_bias. Logic levels are
* wires to the rails. Source: 1 kohm a side, common mode from vcm.
.include ../build/xschem/lim_bias.spice
.include ../build/xschem/in_sw.spice
.include ../build/xschem/trim_dac.spice
.include ../build/xschem/slicer.spice
.include ../build/xschem/cmp_sa.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
rref vdd iref 10meg
xbias vdd vss iref vss ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibdac ibsl vcm lim_bias

* source
ecm scm 0 vcm 0 1
vdp sp scm dc 0 ac 0.5
vdn sn scm dc 0 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
xsw vdd vss inp inn vcm vss vdd ip in in_sw

xchain vdd vss ip in op1 on1 op on ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 lim_chain

* loads: code 64 on the DAC (four of seven segments, no binary unit), limiting mode, no kick,
* comparator clock low and its filter off
xdac vdd vss op1 on1 vss vss vss vdd vdd vdd vdd vss vss vss vss vss vss ibdac trim_dac
xcmp vdd vss op on vss vss cmp cmp_sa
xsl vdd vss op on ibsl vss dout slicer

.control
set noaskquit
op
ac dec 20 1e4 1e9
let g = db(v(op) - v(on))
meas ac gain_db find g at=1e5
let gn = g - gain_db + 3
meas ac bw_hz when gn=0 fall=1
let bw_mhz = bw_hz / 1e6
print bw_mhz
.endc
.end
