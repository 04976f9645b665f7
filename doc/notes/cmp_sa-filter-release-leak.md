# cmp_sa: the filter's release let the previous trial in

Seen: benches/filter_memory.sp at ss_85C_1v08 (code 96 held, then 80 with the input 0.8 step
on the keep side) kept the bit, but the difference at the comparator's inputs at the decision
was 10.4 mV (segmented DAC; 16.7 mV with the first cut's binary DAC), where the chain's own
40.7 mV through the filter's window (signal gain 0.62) gives about 25 mV. At the crossing corner
ff_85C_1v32 with worst-case resistors and capacitors (`make crossings`) the same difference was
2.5 mV, below the 6 mV offset budget that the row filter_memory_margin holds at ss_85C_1v08.
Without the equaliser the bit is cleared (fn - fp = -188 mV with the segmented DAC, -182 mV
with the binary one): the filter alone holds the saturated trial.

Cause: the equaliser opened when the comparator clock fell, the same clock edge that sets the
next code, but the chain's output still held the saturated trial for the chain's delay and its
recovery from overload. In a scratch transient at ff_85C_1v32 with res and cap wcs (schematic
cmp_sa, extracted chain) op - on stayed above 340 mV for 10 ns after the edge and crossed zero
only 23 ns after it, and the filter had integrated 19.7 mV of the old trial by then. About half
of that was left at the decision 250 ns later.

Fix: the equaliser is now released about 25 ns after cmp_clk falls, inside cmp_sa. clkb drives
a 200 kohm rppd (the filter's own resistor) into a 0.18 pF MIM capacitor, and two inverters
(the first with L = 0.5 um to limit its crossover current on the slow edge) square the delayed
clock into clkdb. The equaliser's gate is now eq = cal and (decided or (clk low and clkdb low)),
so it is held from the decision until clkdb rises and is never turned on before a decision.
The delay is 0.69 RC and tracks the filter's tau through the same resistor. The cell draws no
static current with the clock idle at either level. The release delay, measured from cmp_clk
falling to eq falling through vdd/2 (schematic cmp_sa, extracted chain), is given below.

| corner | release (ns) | run |
|---|---|---|
| tt_27C_1v20 | 24.7 | decision_noise |
| ss_0C_1v08 | 31.8 | decision_noise |
| ss_85C_1v08 | 31.1 | filter_memory |
| ff_0C_1v32 | 19.3 | decision_noise |
| ff_85C_1v32 | 19.5 | filter_memory |
| ff_85C_1v32, res and cap wcs | 27.8 | cmp_sa_tb in `make crossings` |

With the clock stopped the cell settles to leakage (0.60 nA at tt and 28 nA at ff 85 C 1.32 V,
against 0.44 and 24 nA before, scratch transients of the schematic cell). cmp_sa_tb's
idle_current_clk_low_nA, read 200 ns after clk falls, now includes the delay capacitor's
charging tail (29.8 nA at tt), which is gone a microsecond later.

The filter's window shrinks by the same amount, so decision_noise now takes T = 250 ns less the
release measured at its corner on a replica cmp_sa in the same deck. Its worst corner is still
ff_85C_1v32, at 45.6 uV rms against 44.9 uV with the release on the edge (signal gain 0.74
against 0.77). The margins that follow are from `signoff sim signoff/siatrim.toml
filter_memory` (the first two rows) and `make crossings` (the rest), with cmp_sa on the
schematic and the chain extracted, nominal; the earlier figures are the previous crossing
table's and this note's first paragraph.

| corner | margin before (mV) | margin now (mV) |
|---|---|---|
| ss_85C_1v08 | 10.4 | 25.9 |
| ff_85C_1v32 | not run | 14.0 |
| ff_85C_1v32, res and cap wcs | 2.5 | 11.1 |
| ff_85C_1v08, res and cap bcs | 6.4 | 15.2 |
| ss_0C_1v08 | 17.9 | 42.0 |
| ss_85C_1v08, res and cap bcs | 13.9 | 29.4 |
