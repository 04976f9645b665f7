* Siatrim first decision bench
* ==============================================================================================
* first_decision.sp  the first decisions after the operating point
* ==============================================================================================
* The comparator starts from the operating point, where its latch may sit at its metastable
* level. The code is 64, the MSB's trial, throughout. The first comparator cycle (decided at
* 350 ns) is the one that the search does not read; the second (850 ns) is the MSB's decision.
* The input sits one step above, then one step below, code 64's threshold in two transients:
* the second decision must read op above on (cmp = 1) for the first and below for the second.
.include ../spice/lim_chain.spice
.include fixture_decision.inc
.param codea=64 codeb=64 tswitch=1u

.control
set noaskquit

* ---- thresholds of codes 64 and 65, comparator idle --------------------------------------------
alterparam codea=64
reset
dc vdp -12m 12m 20u
let d = v(op) - v(on)
meas dc x64 when d=0 cross=1
alterparam codea=65
reset
dc vdp -12m 12m 20u
let d = v(op) - v(on)
meas dc x65 when d=0 cross=1
let step = abs(dc2.x65 - dc1.x64)
meas dc dtop find d at=11m
let rising = dtop gt 0

* ---- code 64, input one step above and below its threshold ------------------------------------
alterparam codea=64
foreach sign 1 -1
  reset
  let xin = dc1.x64 + $sign * dc2.step
  alter vdp dc = $&xin
  save v(cmp) v(vdd)
  tran 0.2n 1.05u
  let vh = 0.5 * v(vdd)[0]
  meas tran q1 find v(cmp) at=0.55u
  meas tran q2 find v(cmp) at=1.0u
  let want = ($sign gt 0) eq dc2.rising
  let right = (q2 gt vh) eq want
  echo "input $sign step: unread decision $&q1 V, MSB decision $&q2 V"
  if $sign gt 0
    set above = $curplot
  else
    set below = $curplot
  end
end
let first_wrong = 2 - {$above}.right - {$below}.right
let step_mv = 1e3 * dc2.step
print step_mv first_wrong
.endc
.end
