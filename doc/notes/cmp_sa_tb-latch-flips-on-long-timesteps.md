# cmp_sa_tb: the held latch flipped on the release delay's long timesteps

Seen: after the delayed release was built, the crossing runner's cmp_sa_tb at ff_85C_1v08 (res
and cap bcs) read the offset staircase at input common mode 0.3 V with 13 changes of q instead
of one, an offset of -3.875 mV and 7 wrong or missing decisions. The other crossing corners and
the other common modes were clean. A scratch rerun of the staircase showed q changing while
cmp_clk was low, about 18 ns after it fell, with o1 and o2 both reset and o1b, o2b both high,
so that the set-reset latch had nothing to change it.

Cause: numerical, not the circuit. While the delay's RC node ramps, ngspice's timestep grew to
about 3 ns, and the step on which the first delay inverter began to switch converged with the
NAND latch in its other state. No device couples the latch to the delay (they share only the
ideal supplies). The same deck with a 1 ns maximum step, or with trtol=1, read the staircase
correctly (one change, as with the cell before the delay).

Fix: cmp_sa_tb runs with trtol=1. The project's own readers of q sample it on or before the
clock edge that sets the next code (sar_cal at the rising clock, filter_memory and
first_decision while cmp_clk is high), so a flip 18 ns after that edge could not reach them,
and those benches keep the project's options.
