# trim_mc: the steps from stage 1's output lost their inputs, then their second point

Seen: the first cut of trim_mc's steps from op1 - on1 printed `Error: RHS "line / 2 + dvin"
invalid` and `no such vector vp` at every code, then "largest from code none" and no
step_max_lsb (`signoff sim signoff/siatrim.toml trim_mc --corner tt_27C_1v20 --schematic`).
The second cut, which took the code's two inputs as one two-point dc sweep, printed
`indexing a scalar (out)` at every code, and both rows read "not measured".

Cause: the input on the centring line and the 0.1 mV step were vectors made before the code's
first `op`, and each analysis opens a plot of its own, so the second `op` could no longer see
them (the trap of model_trim-vectors-per-plot.md). In the second cut, the sweep's stop was the
second point itself, and ngspice, with the start printed to seven digits, rounded it out and ran
one point.

Fix: the line, the input step and the results are carried as control variables and expanded in
parentheses. The two-point sweep (with its stop half a step past the second point, it ran) took
123 s for two samples against the device currents' 90 s, so it was dropped: stage 1's gain is
taken once, at mid code, from two ops, and every op puts the input 3 mV beside the line, where
the later stages limit and the op converges sooner. trim_mc then took 71 s for two samples at
tt_27C_1v20 against the device currents' 74 s, and its figures moved by under 0.005 LSB.
tests/test_trim_mc.py runs the deck's control section on a stand-in chain with a known bit-0
error, so a lost vector fails there in under a second.
