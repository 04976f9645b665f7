# slicer: the first stage's high level is not vdd, so inverter 1 conducts at ff

Seen: benches/cells/slicer_tb.sp, ff 85 C 1.32 V, input common mode 0.3 V: duty error -1.48 pp
and 24.8 uA from vdd (limits 1 pp, 20 uA). ff 0 C, 0.3 V: -0.85 pp, 16.8 uA. tt, ss: within
limits (at most -0.46 pp, 8.3 uA).

Cause: with a tail current source and an NMOS mirror load, the output node o does not rise to
vdd. When o is high, the mirror still sinks the current of the off-side input device, so that
device must keep half the tail current: the tail settles at (higher input) + Vsg, and o, with
its input device in triode, sits at that level. At ff 85 C, common mode 0.3 V, o high was
0.72 V with vdd 1.32 V (debug run of the same deck, at 0.4-0.6 us): the first inverter's PMOS
stays on, 34 uA flows through it while o is high, and its switching threshold sits near the top
of o's swing, which delays one edge.

Fix (planned, not yet run): after the pair, a common-source NMOS (gate on o) with a PMOS current
source from ib as its load gives a rail-to-rail node for the inverters (NMOS off: the load
pulls to vdd with no current; NMOS on: the load's 2.5 uA is the only static current). The
pair's sides swap so dout stays high when ip > in; pd also pulls the new node low.
