# rssi detectors: the summing resistor on their drains took their headroom

Seen: a detector of two 9:1 PMOS pairs (scratch deck, tt, ss_0C_1v08, ff_85C_1v32), one side
150 mV low, its joined drains swept up from 0.05 V. The output current fell by 2 % at 0.11 to
0.15 V and by 10 % at 0.34 V (ff_85C_1v32), 0.41 V (tt) and 0.47 V (ss_0C_1v08). The range needs
the summing node to rise near 0.75 V above the floor's 0.2 V.

Cause: the pairs' gates sit on the stage outputs, whose common mode is 0.29 V at ff_85C_1v32 and
0.44 V at ss_0C_1v08, so the pairs' common sources sit near 0.56 V and 0.94 V. A drain that rises
toward its source leaves saturation, and the unbalanced pair's split depends on the small
device's drain voltage before that (its length is 0.13 um).

Fix: the detectors' drains join at an internal node of the chain, held near 0.2 to 0.4 V by the NMOS
diode of rssi_mirror, which sources a copy of the summed current at rsum through a PMOS mirror
(NMOS 4:1 by area, PMOS 1:1). The summing resistor then sees a current source that stays
saturated up to about vdd - 0.2 V. The copy is 0.31 to 0.38 of the summed current over the
corners, not 0.25: in weak inversion the output device's drain, 0.5 V above the diode's, draws
more current through drain-induced barrier lowering. The slope still holds within 2.5 % over the
corners. The law of each detector, fitted with its drains at 0.3 V, holds within 1 % of It at
every corner.
