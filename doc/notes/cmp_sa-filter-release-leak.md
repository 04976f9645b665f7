# cmp_sa: the filter's release lets the previous trial in

Seen: benches/filter_memory.sp at ss_85C_1v08 (code 96 held, then 80 with the input 0.8 step
on the keep side) kept the bit, but the difference at the comparator's inputs at the decision
was 10.4 mV (segmented DAC; 16.7 mV with the first cut's binary DAC), where the chain's own
40.7 mV through the filter's window (signal gain 0.62) gives about 25 mV.

Cause: the equaliser opens when the comparator clock falls, the same clock edge that sets the
next code, but the chain's output still holds the saturated trial for the chain's delay and its
recovery from overload. The filter integrates that part of the old trial from the start of its
window, and about half of it is left 250 ns later.

Fix: none yet in the cell; the margin still exceeds the comparator's 6 mV offset budget and the
project's row filter_memory_margin holds it there. A release some 20-30 ns after the clock
edge (a delay inside cmp_sa) would recover most of it, at the cost of the same share of the
noise window. Without the equaliser the same run clears the bit (fn - fp = -188 mV with the
segmented DAC, -182 mV with the binary one): the filter still holds the saturated trial.
