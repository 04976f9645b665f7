# trim_dac: the start-up kick's follower loses its sense when the reference leaves saturation

Seen: scratch transients of the reference, the units and the kick alone (a PMOS mirror standing
for lim_bias's ibdac, ideal 2.5 uA behind it, kick high for the first 500 ns, schematic, with
the reference cascode MRC at half its present width) leave the unit current within 2-5 % of its
final value at the end of the kick at tt, but 0.5 us later it is off by -17 % at ss_0C_1v08 and
+31 % at ff_85C_1v32 (-0.5 % at tt). The units' gate node carries about 12 pF (250 long gates)
and settles with a time constant near 0.34 us on ib alone, so whatever error the kick leaves
decays by only e^-1.5 before the first decision.

Cause: while kick is high the reference diode is opened and the follower MKF drives vg until
MREF carries ib. MKF's gate is vc, so MREF's drain sits at vc less MRC's Vgs; with MKF's current
set by the crude sink MKD rather than by ib, that drain lands far from its diode level (near 30
mV at ff_85C_1v32, against 0.2 V as a diode), MREF runs in triode, and its large gate-drain
capacitance then couples vg's slope into the sensed node. The loop settles to the wrong gate
voltage, and the release of the kick dumps the difference into vg.

Fix: the follower is kept, and the search waits three more settle cycles before the MSB's trial
(sar_cal; calibration 9.4 us, inside 10 us). Measured with a scratch transient of the chain
fixture (pd and kick driven as the logic drives them, 30 uA first stage, schematic DAC): the
element current at ff_85C_1v32 is 18 units of full scale off 0.5 us after the kick, 1.7 units
1.5 us after it, 0.5 units 2 us after it, and the decay keeps its 0.4 us time constant, so the
MSB's decision, now 3.75 us after the kick, sees well under a quarter unit (0.24 unit at ff_85C_1v32 in the whole bench with two extra cycles, hence the third). The whole bench
prints the full scale at every decision against its final value at every corner and sample.
A follower 8 times narrower (2u) was tried in the same scratch run: better at ss_0C_1v08, no
better at ff_85C_1v32 (MREF's drain still near 60 mV), so it was not kept. A follower current
tied to ib stays the better kick, and is not built.
