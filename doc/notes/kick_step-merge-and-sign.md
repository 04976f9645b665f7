# kick_step: a bench written beside a port change, and a peak read below its level

Seen: after the chain's and the kick's changes were joined, kick_step failed to run ("Too many
parameters for subcircuit type lim_bias") at every corner, and before that its overshoot read
-0.0005 to -0.0026 units where the kick does not overshoot, which a row with a lone maximum
fails.

Cause: the bench was written while lim_bias and lim_chain still had their bleed lines ibn1-6,
which the chain's change removed. The overshoot was the window's peak from meas max, which reads
time points only, less the current found at the window's end by interpolation.

Fix: the bench's instances follow the ports as joined, and the peak includes the window's end,
so no overshoot reads 0 (tests/test_kick_restore.py has the known answers).
