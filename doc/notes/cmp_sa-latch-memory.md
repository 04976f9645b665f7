# cmp_sa: the set-reset latch loaded the comparator with its last decision

Seen: in the first cut the StrongARM outputs o1/o2 drove a NOR set-reset latch directly. On the
offset staircase (benches/cells/cmp_sa_tb.sp, tt, 0.25 mV steps) q alternated 1, 0, 1, 0 over
about 1.5 mV around the threshold instead of changing once.

Cause: a NOR input's capacitance depends on the gate's output state (Miller and channel charge),
and the two NOR gates sit in opposite states after every decision. o1 and o2 therefore saw
different loads at the start of each evaluation, set by the previous q: a memory of the last
decision that acted as an offset of the opposite sign.

Fix: each of o1, o2 drives an identical inverter first (both inverters are in the same state at
every reset, since o1 = o2 = 0 then), and the inverters drive a NAND set-reset latch. The
staircase now changes once, at 0.125 mV at tt.

Also seen in the bench: the first decision after the operating point can go the wrong way (the
operating point leaves the set-reset latch metastable and the internal nodes without a reset
history). The bench treats decision 0 as a warm-up and measures delays on decisions 1 to 5.
