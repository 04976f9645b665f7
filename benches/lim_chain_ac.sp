* lim_chain_ac: gain and -3 dB bandwidth of the drawn chain
* ==============================================================================================
* lim_chain_ac.sp  gain and bandwidth of lim_chain as extracted, centred
* ==============================================================================================
* The chain between the same neighbours as in the whole circuit: in_sw before it, the trim DAC
* at mid code on op1/on1, slicer and cmp_sa on stage 6, the rssi load on rsum, bias from lim_bias. Logic levels are
* wires to the rails. Source: 1 kohm a side, common mode from vcm. The figures are taken at the
* DC input that makes op = on, found as in chain_ac.
.include ../build/xschem/lim_bias.spice
.include ../build/xschem/in_sw.spice
.include ../build/xschem/trim_dac.spice
.include ../build/xschem/slicer.spice
.include ../build/xschem/cmp_sa.spice
.include ../build/xschem/rssi_load.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
rref vdd iref 10meg
xbias vdd vss iref vss ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibdac ibsl vcm lim_bias

* source
ecm scm 0 vcm 0 1
vdp sp scm dc 0 ac 0.5
vdn sn scm dc 0 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
xsw vdd vss inp inn vcm vss vdd ip in in_sw

xchain vdd vss ip in op1 on1 op on ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 rsum lim_chain
* rssi: the summing load on the chain's detector current, and an ADC input on rssi
xrl vss rsum rssi rssi_load
cadc rssi 0 1p
radc rssi 0 1meg

* loads: code 64 on the DAC (four of seven segments, no binary unit), limiting mode, no kick,
* comparator clock low and its filter off
xdac vdd vss op1 on1 vss vss vss vdd vdd vdd vdd vss vss vss vss vss vss ibdac trim_dac
xcmp vdd vss op on vss vss cmp cmp_sa
xsl vdd vss op on ibsl vss dout slicer
* wires between the blocks, as in the top cell
.include ../spice/wireload_core.spice

.control
set noaskquit
op

* ---- coarse: vdp alone -------------------------------------------------------------------------
alter vdn dc = 0
dc vdp -30m 30m 0.2m
let vout   = v(op) - v(on)
let coarse = 1
meas dc coarse when vout=0
set coarse_found = "$&coarse"

* ---- fine: both sides about the coarse centre --------------------------------------------------
let vn    = -coarse / 2
let start = coarse / 2 - 0.4m
let stop  = coarse / 2 + 0.4m
set vn_fine = "$&vn"
alter vdn dc = vn
dc vdp $&start $&stop 4u
let vout = v(op) - v(on)
let vdp_fine = 1
meas dc vdp_fine when vout=0
set vdp_found = "$&vdp_fine"

* ---- small signal at the centre ----------------------------------------------------------------
if $coarse_found > 0.5
  echo "Error: lim_chain_ac: no coarse centre between -30 and 30 mV"
else
  if $vdp_found > 0.5
    echo "Error: lim_chain_ac: no fine centre about the coarse one"
  else
    alter vdp dc = $vdp_found
    op
    let vin_centre_mv = 1e3 * (($vdp_found) - ($vn_fine))
    let vout_centre_mv = 1e3 * (v(op) - v(on))
    echo "vin_centre_mv = $&vin_centre_mv"
    echo "vout_centre_mv = $&vout_centre_mv"
    ac dec 20 1e4 1e9
    let adiff = v(op) - v(on)
    let g = db(adiff)
    meas ac gain_db find g at=1e5
    let gn = g - gain_db + 3
    meas ac bw_hz when gn=0 fall=1
    let bw_mhz = bw_hz / 1e6
    print bw_mhz
  end
end
.endc
.end
