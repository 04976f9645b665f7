* Siatrim filter memory bench
* ==============================================================================================
* filter_memory.sp  a decision right after a saturated trial
* ==============================================================================================
* Code 96 is held over three comparator cycles, so the chain's output saturates and the filter is
* equalised after each decision; the clock edge at 1.6 us sets code 80, cmp_sa releases the filter
* release_ns after that edge, and the comparator decides 250 ns after the edge. The
* input sits 0.8 step on the keep side of code 80's threshold, so the bit must stay set:
* q = 0 (fp below fn). Thresholds of codes 80 and 81 come from DC sweeps of the same circuit
* with the comparator idle.
.include ../spice/lim_chain.spice
.include fixture_decision.inc
.param codea=96 codeb=80 tswitch=1.6u

.control
set noaskquit

* ---- thresholds of codes 80 and 81, comparator idle --------------------------------------------
alterparam codea=80
reset
dc vdp -12m 12m 20u
let d = v(op) - v(on)
meas dc x80 when d=0 cross=1
alterparam codea=81
reset
dc vdp -12m 12m 20u
let d = v(op) - v(on)
meas dc x81 when d=0 cross=1
let step_mv = 1e3 * abs(dc2.x81 - dc1.x80)
let xin = dc1.x80 + 0.8 * (dc2.x81 - dc1.x80)

* ---- code 96, then 80 --------------------------------------------------------------------------
alterparam codea=96
reset
alter vdp dc = $&xin
save v(op) v(on) v(xcmp.fp) v(xcmp.fn) v(xcmp.eq) v(cmp) v(cmp_clk) v(vdd)
tran 0.2n 2.1u
let vh = 0.5 * v(vdd)[0]
meas tran q96 find v(cmp) at=1.5u
meas tran q80 find v(cmp) at=2.05u
meas tran fp80 find v(xcmp.fp) at=1.85u
meas tran fn80 find v(xcmp.fn) at=1.85u
meas tran ch80 find v(op) at=1.85u
meas tran cn80 find v(on) at=1.85u
meas tran trel trig v(cmp_clk) val=$&vh fall=3 targ v(xcmp.eq) val=$&vh fall=3
let kept = 0
if q80 < vh
  let kept = 1
end
let cleared96 = 0
if q96 > vh
  let cleared96 = 1
end
let margin_mv = 1e3 * (fn80 - fp80)
let chain_mv = 1e3 * (cn80 - ch80)
let release_ns = 1e9 * trel
let x80_mv = 1e3 * dc1.x80
let step_mv = dc2.step_mv
echo "filter_memory: code 96 then 80 at the corner, schematic"
print x80_mv step_mv cleared96 kept margin_mv chain_mv release_ns
.endc
.end
