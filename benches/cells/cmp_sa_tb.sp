* cmp_sa cell bench
* ==============================================================================================
* cmp_sa_tb.sp  decision delay, offset and idle current of cmp_sa
* ==============================================================================================
* Decision delay for +-1 mV at input common mode 0.3, 0.4 and 0.5 V, the filter's release after
* clk falls, a DC offset
* search by a staircase of the input (0.25 mV steps, one decision a step), both through the
* calibration filter (cal high); the input capacitance in limiting mode with clk idle low and
* high, and in calibration mode; the supply current with clk idle.
* Inputs: the sixth limiter stage stands as 10 kohm and 10 fF per side; clk 2 MHz, 2 ns edges,
* and cal through kit sg13g2_inv_1 cells; q loaded by 5 fF (the adc_bridge loads nothing).
* As in the search, each input is set when clk falls (the filter's release) and decided when clk
* rises 250 ns later.
* models begin
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
* models end
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/xschem/cmp_sa.spice
* trtol=1: with the default the timestep grows to 3 ns on the release delay's slow edge, and a
* Newton step there can land the held set-reset latch in its other state
.options method=gear reltol=1e-4 trtol=1

* comparator under test: its own supply source, so i(vdd) is its current alone
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
* clock: inverter input low 150-400 ns of each 500 ns, so clk rises at 150 ns + k 500 ns
vck ckin 0 pulse({vdd} 0 150n 2n 2n 248n 500n)
xck clk ckin vddc 0 sg13g2_inv_1
vcl calin 0 0
xcl cal calin vddc 0 sg13g2_inv_1
* input: common mode vcm (altered), difference vd: 6 decisions at -1,+1,-1,+1,-1,+1 mV, then
* -10 mV to +10 mV in 0.25 mV steps; vd changes as clk falls, 250 ns before it rises
vcm cm 0 0.4
vd d 0 pwl(
+ 0 -0.001 400n -0.001 401n 0.001 900n 0.001 901n -0.001 1400n -0.001 1401n 0.001 1900n 0.001 1901n -0.001 2400n -0.001 2401n 0.001
+ 2900n 0.001 2901n -0.01 3400n -0.01 3401n -0.00975 3900n -0.00975 3901n -0.0095 4400n -0.0095 4401n -0.00925 4900n -0.00925 4901n -0.009 5400n -0.009 5401n -0.00875
+ 5900n -0.00875 5901n -0.0085 6400n -0.0085 6401n -0.00825 6900n -0.00825 6901n -0.008 7400n -0.008 7401n -0.00775 7900n -0.00775 7901n -0.0075 8400n -0.0075 8401n -0.00725
+ 8900n -0.00725 8901n -0.007 9400n -0.007 9401n -0.00675 9900n -0.00675 9901n -0.0065 10400n -0.0065 10401n -0.00625 10900n -0.00625 10901n -0.006 11400n -0.006 11401n -0.00575
+ 11900n -0.00575 11901n -0.0055 12400n -0.0055 12401n -0.00525 12900n -0.00525 12901n -0.005 13400n -0.005 13401n -0.00475 13900n -0.00475 13901n -0.0045 14400n -0.0045 14401n -0.00425
+ 14900n -0.00425 14901n -0.004 15400n -0.004 15401n -0.00375 15900n -0.00375 15901n -0.0035 16400n -0.0035 16401n -0.00325 16900n -0.00325 16901n -0.003 17400n -0.003 17401n -0.00275
+ 17900n -0.00275 17901n -0.0025 18400n -0.0025 18401n -0.00225 18900n -0.00225 18901n -0.002 19400n -0.002 19401n -0.00175 19900n -0.00175 19901n -0.0015 20400n -0.0015 20401n -0.00125
+ 20900n -0.00125 20901n -0.001 21400n -0.001 21401n -0.00075 21900n -0.00075 21901n -0.0005 22400n -0.0005 22401n -0.00025 22900n -0.00025 22901n 0 23400n 0 23401n 0.00025
+ 23900n 0.00025 23901n 0.0005 24400n 0.0005 24401n 0.00075 24900n 0.00075 24901n 0.001 25400n 0.001 25401n 0.00125 25900n 0.00125 25901n 0.0015 26400n 0.0015 26401n 0.00175
+ 26900n 0.00175 26901n 0.002 27400n 0.002 27401n 0.00225 27900n 0.00225 27901n 0.0025 28400n 0.0025 28401n 0.00275 28900n 0.00275 28901n 0.003 29400n 0.003 29401n 0.00325
+ 29900n 0.00325 29901n 0.0035 30400n 0.0035 30401n 0.00375 30900n 0.00375 30901n 0.004 31400n 0.004 31401n 0.00425 31900n 0.00425 31901n 0.0045 32400n 0.0045 32401n 0.00475
+ 32900n 0.00475 32901n 0.005 33400n 0.005 33401n 0.00525 33900n 0.00525 33901n 0.0055 34400n 0.0055 34401n 0.00575 34900n 0.00575 34901n 0.006 35400n 0.006 35401n 0.00625
+ 35900n 0.00625 35901n 0.0065 36400n 0.0065 36401n 0.00675 36900n 0.00675 36901n 0.007 37400n 0.007 37401n 0.00725 37900n 0.00725 37901n 0.0075 38400n 0.0075 38401n 0.00775
+ 38900n 0.00775 38901n 0.008 39400n 0.008 39401n 0.00825 39900n 0.00825 39901n 0.0085 40400n 0.0085 40401n 0.00875 40900n 0.00875 40901n 0.009 41400n 0.009 41401n 0.00925
+ 41900n 0.00925 41901n 0.0095 42400n 0.0095 42401n 0.00975 42900n 0.00975 42901n 0.01 )
* voff: set to the found offset before the delay run, so +-1 mV is taken about the threshold
voff off 0 0
bp sp 0 v = v(cm) + (v(d) + v(off))/2
bn sn 0 v = v(cm) - (v(d) + v(off))/2
rsp sp ip 10k
rsn sn in 10k
cip ip 0 10f
cin in 0 10f
x1 vdd 0 ip in clk cal q cmp_sa
cq q 0 5f

* second copy for the input capacitance in limiting mode (cal2 low): ideal sources, ip2 ramps at
* 0.1 V/us, clk2 low then high; a third in calibration mode (cal high, clk low)
vdd2 vdd2 0 {vdd}
vck2 ck2in 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xck2 clk2 ck2in vddc 0 sg13g2_inv_1
vip2 ip2 0 pwl(0 0.35 2u 0.55)
vin2 in2 0 0.4
vcl2 cal2in 0 {vdd}
xcl2 cal2 cal2in vddc 0 sg13g2_inv_1
x2 vdd2 0 ip2 in2 clk2 cal2 q2 cmp_sa
cq2 q2 0 5f
vip3 ip3 0 pwl(0 0.35 2u 0.55)
vin3 in3 0 0.4
x3 vdd2 0 ip3 in3 0 cal q3 cmp_sa
cq3 q3 0 5f

.control
set noaskquit
set bad = 0
foreach cmv 0.3 0.4 0.5
  alter vcm dc = $cmv
  save v(clk) v(q) v(vdd) v(d) v(x1.eq) i(vdd) i(vip2) i(vip3)
  tran 5n 43.5u
  let vh = 0.5 * v(vdd)[0]
  * offset search: the first step of the staircase where q = 1
  let first = -1
  let flips = 0
  let qold = 0
  let k = 6
  while k < 87
    let ts = 150e-9 + 500e-9 * k + 330e-9
    meas tran qs find v(q) at=$&ts
    let qn = 0
    if qs > vh
      let qn = 1
    end
    let flips = flips + abs(qn - qold)
    if (qn > 0.5) and (first < 0)
      let first = k
    end
    let qold = qn
    let k = k + 1
  end
  let vos = (-10e-3 + 0.25e-3 * (first - 6) - 0.125e-3) * 1e3
  let vosv = vos * 1e-3
  set vosstr = "$&vos"
  set flipstr = "$&flips"
  alter voff dc = $&vosv
  tran 5n 3.2u
  let vh = 0.5 * v(vdd)[0]
  * decisions 2..5 toggle q (decision 0, the first after the operating point, is a warm-up):
  * delay from clk rising through vdd/2 to q crossing vdd/2
  let dj = 0
  let nbad = 0
  let k = 1
  while k < 6
    let tk = 150e-9 + 500e-9 * k - 50e-9
    let dly = -1
    meas tran dly trig v(clk) val=$&vh rise=1 td=$&tk targ v(q) val=$&vh cross=1 td=$&tk
    if (dly < 0) or (dly > 240e-9)
      if k > 1
        let nbad = nbad + 1
      end
    end
    if (dly > dj) and (dly < 240e-9)
      let dj = dly
    end
    let ts = tk + 380e-9
    meas tran qs find v(q) at=$&ts
    let want = k % 2
    if (qs > vh) ne (want > 0.5)
      let nbad = nbad + 1
    end
    let k = k + 1
  end
  let djn = dj * 1e9
  echo "cm = $cmv V: decision_delay_ns = $&djn (worst of decisions 1-5, +-1 mV about the offset); offset_mV = $vosstr (q changes $flipstr times on the staircase); wrong_or_missing = $&nbad"
  if $cmv = 0.4
    * release: clk falling to the equaliser off, after a decided cycle
    meas tran trel trig v(clk) val=$&vh fall=3 targ v(x1.eq) val=$&vh fall=3
    let treln = trel * 1e9
    echo "release_delay_ns = $&treln"
    * idle supply current: end of the clk-high phase and of the clk-low phase
    meas tran ihi avg i(vdd) from=2.85u to=2.895u
    meas tran ilo avg i(vdd) from=3.10u to=3.145u
    * input capacitance from the current of a 0.1 V/us ramp
    meas tran ilow avg i(vip2) from=0.3u to=0.95u
    meas tran ihigh avg i(vip2) from=1.3u to=1.95u
    meas tran ical avg i(vip3) from=0.3u to=0.95u
    let cinlo = -ilow / 1e5 * 1e15
    let cinhi = -ihigh / 1e5 * 1e15
    let cincal = -ical / 1e5 * 1e15
    let ihin = -ihi * 1e9
    let ilon = -ilo * 1e9
    echo "input_cap_clk_low_fF = $&cinlo"
    echo "input_cap_clk_high_fF = $&cinhi"
    echo "input_cap_cal_fF = $&cincal"
    echo "idle_current_clk_high_nA = $&ihin"
    echo "idle_current_clk_low_nA = $&ilon"
  end
  alter voff dc = 0
  destroy all
end
.endc
.end
