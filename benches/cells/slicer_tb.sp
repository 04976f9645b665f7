* slicer cell bench
* ==============================================================================================
* slicer_tb.sp  duty error, current and input load of slicer
* ==============================================================================================
* Duty error at 2 MHz for a limiting-like input (+-0.2 V differential trapezoid,
* 10 ns edges, exactly 50 % duty) at input common mode 0.28, 0.4 and 0.5 V through 10 kohm and
* 10 fF per side (the sixth stage's output); supply current; dout with pd = 1; input capacitance
* of ip (small-signal, 10 MHz) on a second copy with ip - in = +0.2, -0.2 and 0 V.
* ib: 2.5 uA current source with 10 Mohm beside it; pd through a kit sg13g2_buf_1 on vdd;
* dout loaded by a kit sg13g2_inv_1 and 10 fF.
* models begin
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
* models end
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/xschem/slicer.spice
.options method=gear reltol=1e-4

* slicer under test on its own supply source; the kit cells around it on vddc
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
* input: vd = +-0.2 V, period 500 ns, 10 ns edges, high 240 ns + one edge: 50 % at the crossings
vcm cm 0 0.4
vd d 0 pulse(-0.2 0.2 100n 10n 10n 240n 500n)
bp sp 0 v = v(cm) + v(d)/2
bn sn 0 v = v(cm) - v(d)/2
rsp sp ip 10k
rsn sn in 10k
cip ip 0 10f
cin in 0 10f
* reference current pulled out of ib
iib ib 0 2.5u
rib ib 0 10meg
* pd: low until 4.6 us, then high
vpd pdin 0 pwl(0 0 4.6u 0 4.602u {vdd})
xpd pd pdin vddc 0 sg13g2_buf_1
x1 vdd 0 ip in ib pd dout slicer
xld y dout vddc 0 sg13g2_inv_1
cld dout 0 10f

* second copy for the input capacitance: ip2 = cm + vdif2/2 with a 1 V ac, in2 = cm - vdif2/2
vp2 ip2 0 dc 0.5 ac 1
vn2 in2 0 dc 0.3
iib2 ib2 0 2.5u
* on its own supply so that i(vdd) is the first copy's alone
vdd2 vdd2 0 {vdd}
x2 vdd2 0 ip2 in2 ib2 0 dout2 slicer
xld2 y2 dout2 vddc 0 sg13g2_inv_1
cld2 dout2 0 10f

.control
set noaskquit
foreach cmv 0.28 0.4 0.5
  alter vcm dc = $cmv
  save v(dout) v(d) v(vdd) i(vdd) v(ib)
  tran 1n 5.6u
  let vh = 0.5 * v(vdd)[0]
  * input crossings: rising at 105 ns + k 500 ns, falling at 355 ns + k 500 ns
  * duty of dout over periods 3 to 8 (settled): time high over time
  meas tran tr1 when v(dout)=$&vh rise=3
  meas tran tr2 when v(dout)=$&vh rise=9
  meas tran tf1 when v(dout)=$&vh fall=3
  meas tran tf2 when v(dout)=$&vh fall=9
  let per = (tr2 - tr1) / 6
  let duty = 100 * (tf1 - tr1) / per
  let dutyb = 100 * (tf2 - tr2 + tr2 - tr1 - (tf2 - tf1)) / per
  let derr = duty - 50
  * delay, input crossing to dout, rising and falling
  meas tran drise trig v(d) val=0 rise=3 targ v(dout) val=$&vh rise=3
  meas tran dfall trig v(d) val=0 fall=3 targ v(dout) val=$&vh fall=3
  let drn = drise * 1e9
  let dfn = dfall * 1e9
  * supply current over whole periods (the 2.5 uA reference included)
  meas tran iavg avg i(vdd) from=1.1u to=4.1u
  let iua = -iavg * 1e6
  meas tran vib avg v(ib) from=1.1u to=4.1u
  * power-down
  meas tran doutpd max v(dout) from=5.0u to=5.6u
  meas tran ipd avg i(vdd) from=5.2u to=5.6u
  let ipdu = -ipd * 1e6
  let dpm = doutpd * 1e3
  echo "cm = $cmv V: duty_error_pp = $&derr (duty $&duty %); delay rise $&drn ns fall $&dfn ns; supply_current_uA = $&iua; v(ib) = $&vib V; pd=1: dout_max_mV = $&dpm, supply_uA = $&ipdu"
  destroy all
  * input capacitance of ip: Im(I(vp2)) / (2 pi f) at 10 MHz, three differential inputs
  foreach dv 0.2 -0.2 0
    let vpv = $cmv + $dv / 2
    let vnv = $cmv - $dv / 2
    alter vp2 dc = $&vpv
    alter vn2 dc = $&vnv
    save i(vp2)
    ac lin 1 10meg 10meg
    let cinf = -imag(i(vp2)) / (2 * pi * 10e6) * 1e15
    echo "cm = $cmv V: input_cap_ip_fF (ip - in = $dv V) = $&cinf"
    destroy all
  end
end
.endc
.end
