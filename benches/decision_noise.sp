* Siatrim decision noise bench
* ==============================================================================================
* decision_noise.sp  each decision's input-referred noise, estimated from .noise
* ==============================================================================================
* An estimate from .noise: ngspice has no periodic noise analysis and its
* devices are silent in transient. The chain between in_sw and its loads as in noise.sp; the
* output noise that cmp_sa reads is integrated from 1 kHz to 1 GHz and referred to the input by
* the chain's gain at 10 kHz, since each decision reads a settled level. The two 1 kohm source
* resistors are taken out (in calibration in_sw isolates the source).
*   nofilter   op - on, filter switched out (cmp_sa's cal low)
*   filter     fp - fn inside cmp_sa, filter in and never equalised (its settled noise)
*   window     fp - fn from the equalised state to the decision, T after release:
*              for a single pole a = exp(-T/tau), the window weights the settled density by
*              1 - 2 a cos(2 pi f T) + a^2 and the signal by 1 - a; tau from the filter's
*              measured corner. This is the figure each decision sees. The release comes
*              after clk falls by cmp_sa's own delay (release_ns, timed on a replica below), so
*              T = 250 ns - release_ns.
*   lowband    the window's part from 1 kHz to 100 kHz: flicker of the chain, nearly the same
*              at every decision of one 8 us search, so it moves the found code as an offset
*              would rather than scattering the decisions.
.options sparse
.include ../spice/lim_chain.spice
.include fixture_chain.inc

* ---- replica for the release delay ------------------------------------------------------------
* A second cmp_sa on its own inputs (the sixth stage as 10 kohm a side, 1 mV apart), clocked at
* 2 MHz through a kit inverter with cal high; its noise does not reach the chain's comparator.
vrck rckin 0 pulse({vdd} 0 100n 2n 2n 248n 500n)
xrck rclk rckin vdd vss sg13g2_inv_1
xrcl rcal vdd vss sg13g2_tiehi
vrp rsp 0 0.4005
vrn rsn 0 0.3995
rrp rsp rip 10k
rrn rsn rin 10k
xrel vdd vss rip rin rclk rcal rq cmp_sa
crq rq 0 5f

.control
set noaskquit

* ---- release: clk falling to the equaliser off, second cycle ---------------------------------
save v(vdd) v(rclk) v(xrel.eq)
tran 0.2n 1u
let vh = 0.5 * v(vdd)[0]
meas tran trel trig v(rclk) val=$&vh fall=2 targ v(xrel.eq) val=$&vh fall=2
let release_ns = 1e9 * trel
* release to decision (clk rises 250 ns after it falls)
let win = 250e-9 - trel
set window = "$&win"
delete all

* ---- filter out ------------------------------------------------------------------------------
op
ac lin 1 1e4 1e4
let a0 = abs(v(op) - v(on))
noise v(op,on) vdp dec 20 1e3 1e9 1
setplot noise1
let s = onoise_spectrum^2 - onoise_rsp^2 - onoise_rsn^2
let f = frequency
let n = length(f)
let var = 0
let k = 1
while k < n
  let var = var + 0.5 * (s[k] + s[k-1]) * (f[k] - f[k-1])
  let k = k + 1
end
let nofilter_uv = 1e6 * sqrt(var) / ac1.a0

* ---- filter in -------------------------------------------------------------------------------
alterparam filt=1
reset
op
ac dec 20 1e4 1e8
let hf = abs((v(xcmp.fp) - v(xcmp.fn)) / (v(op) - v(on)))
meas ac fc_hz when hf=0.7071 fall=1
let tau = 1 / (2 * pi * fc_hz)
let a = exp(-$window / tau)
noise v(xcmp.fp,xcmp.fn) vdp dec 20 1e3 1e9 1
setplot noise3
let a = ac2.a
let s = onoise_spectrum^2 - onoise_rsp^2 - onoise_rsn^2
let f = frequency
let n = length(f)
let var = 0
let varw = 0
let varl = 0
let wprev = 1 - 2 * a * cos(2 * pi * f[0] * $window) + a * a
let k = 1
while k < n
  let w = 1 - 2 * a * cos(2 * pi * f[k] * $window) + a * a
  let var = var + 0.5 * (s[k] + s[k-1]) * (f[k] - f[k-1])
  let varw = varw + 0.5 * (s[k] * w + s[k-1] * wprev) * (f[k] - f[k-1])
  if f[k] <= 1e5
    let varl = varw
  end
  let wprev = w
  let k = k + 1
end

* ---- figures ---------------------------------------------------------------------------------
let release_ns = tran1.release_ns
let gain_db = db(ac1.a0)
let fc_mhz = ac2.fc_hz / 1e6
let tau_ns = 1e9 * ac2.tau
let signal_gain = 1 - a
let nofilter_uv = noise1.nofilter_uv
let filter_uv = 1e6 * sqrt(var) / ac1.a0
let window_uv = 1e6 * sqrt(varw) / (ac1.a0 * signal_gain)
let lowband_uv = 1e6 * sqrt(varl) / (ac1.a0 * signal_gain)
echo "decision_noise: estimate from .noise, input-referred, 1 kHz to 1 GHz, source resistors out"
print release_ns gain_db fc_mhz tau_ns signal_gain nofilter_uv filter_uv window_uv lowband_uv
.endc
.end
