* lim_bias cell bench
* ==============================================================================================
* lim_bias_tb.sp  output currents, spread and power-down of lim_bias
* ==============================================================================================
* Each output into a real diode load, currents at vdd 1.08 and 1.32 V, spread,
* supply current, and every current with pd = 1. Corner set by the model lines below.
* models begin
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
.param vdd=1.2
* models end
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/xschem/lim_bias.spice
.param pdv=0
Vdd vdd 0 {vdd}
Vblk vdd vddb 0
* reference: 10 uA current source from vdd with 10 Mohm beside it
Iref vdd iref 10u
Rref vdd iref 10meg
* pd from a kit buffer on vdd, as in the chip
Vpdin pdin 0 {pdv*vdd}
Xpdbuf pd pdin vdd 0 sg13g2_buf_1
X1 vddb 0 iref pd ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibdac ibsl vcm lim_bias
* ibp1-6, ibsl: PMOS diode loads (the stage's load mirror), ammeter on their source
.subckt pload out s
XM out out s s sg13_lv_pmos w=4u l=0.5u ng=2
.ends
* ibdac: NMOS diode load (the DAC's unit input)
.subckt nload out s
XM out out s 0 sg13_lv_nmos w=2u l=0.5u ng=1
.ends
Vmp1 vdd smp1 0
XLp1 ibp1 smp1 pload
Vmp2 vdd smp2 0
XLp2 ibp2 smp2 pload
Vmp3 vdd smp3 0
XLp3 ibp3 smp3 pload
Vmp4 vdd smp4 0
XLp4 ibp4 smp4 pload
Vmp5 vdd smp5 0
XLp5 ibp5 smp5 pload
Vmp6 vdd smp6 0
XLp6 ibp6 smp6 pload
Vmpsl vdd smpsl 0
XLpsl ibsl smpsl pload
Vmndac smndac 0 0
XLndac ibdac smndac nload
* compliance copy: X2 with ibp1 and ibdac forced over the loads' voltage ranges (other outputs loaded)
Iref2 vdd iref2 10u
Rref2 vdd iref2 10meg
X2 vdd 0 iref2 pd fp 0p2 0p3 0p4 0p5 0p6 fn 0psl vcm2 lim_bias
.param vfp=0.6 vfn=0.4
Vfp fp 0 {vfp}
Vfn fn 0 {vfn}
XL2p2 0p2 vdd pload
XL2p3 0p3 vdd pload
XL2p4 0p4 vdd pload
XL2p5 0p5 vdd pload
XL2p6 0p6 vdd pload
XL2psl 0psl vdd pload
Rvcm2 vcm2 0 10G
* vcm into a high-impedance bench input (10 Gohm)
Rvcm vcm 0 10G
.control
set wr_singlescale
dc vdd 1.08 1.32 0.24
let maxsp = 0
foreach o p1 p2 p3 p4 p5 p6 psl ndac
  let ii = abs(i(vm$o))
  let sp = 100*(ii[1]-ii[0])/ii[0]
  let ua0 = ii[0]*1e6
  let ua1 = ii[1]*1e6
  echo "I($o) uA: 1.08V $&ua0  1.32V $&ua1  spread % $&sp"
  if abs(sp) > maxsp
    let maxsp = abs(sp)
  end
end
echo "max_spread_pct = $&maxsp"
let iblk = i(vblk)*1e6
let isrc = abs(i(vmndac))*1e6
let own = iblk + 10 - isrc
let b0 = iblk[0]
let b1 = iblk[1]
let o0 = own[0]
let o1 = own[1]
let v0 = v(vcm)[0]
let v1 = v(vcm)[1]
echo "block vdd pin uA: 1.08V $&b0  1.32V $&b1"
echo "own current with iref (vdd pin + iref - sourced outputs) uA: 1.08V $&o0  1.32V $&o1"
echo "vcm V: 1.08V $&v0  1.32V $&v1"
dc vfp 0.5 0.75 0.25
let ic = abs(i(vfp))*1e6
let e = 100*(ic[1]-ic[0])/ic[0]
let c0 = ic[0]
let c1 = ic[1]
echo "compliance ibp1 uA: at 0.50 V $&c0  at 0.75 V $&c1  change % $&e"
dc vfn 0.3 0.5 0.2
let ic = abs(i(vfn))*1e6
let e = 100*(ic[1]-ic[0])/ic[0]
let c0 = ic[0]
let c1 = ic[1]
echo "compliance ibdac uA: at 0.30 V $&c0  at 0.50 V $&c1  change % $&e"
op
let iblk = i(vblk)*1e6
let iv = v(vcm)
let ir = v(iref)
echo "nominal vdd: block vdd pin uA $&iblk  vcm V $&iv  iref pin V $&ir"
alterparam pdv=1
reset
op
echo "pd = 1:"
foreach o p1 p2 p3 p4 p5 p6 psl ndac
  let ii = abs(i(vm$o))*1e9
  echo "  I($o) nA: $&ii"
end
let iblk = i(vblk)*1e9
let iv = v(vcm)
let ir = v(iref)
echo "  block vdd pin nA: $&iblk  vcm V: $&iv  iref pin V: $&ir"
.endc
.end
