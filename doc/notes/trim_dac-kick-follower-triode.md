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

Fix (open): the follower's current must be a known multiple of ib, so that MKF and MRC run at
one current density and MREF's drain stays at its diode level through the kick; or the kick must
charge vg to a replica level and leave the last per cent to ib. Until then the kick is shown
only in the scratch runs above, not in a bench of the project.
