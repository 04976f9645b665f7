# drift: a large trim code does not hold from 27 C to 85 C

Seen: drift bench (stretch row drift_85C), CI run of the first cut, tt_27C_1v20, schematic. Sample
4 calibrated to code 90 at 27 C with a residual offset of 0.017 mV; the same code restored at 85 C
left -1.37 mV (limit +-0.8 mV). Samples 1 to 3 (codes 61, 62, 64) moved by 0.32, 0.09 and
0.01 mV.

Cause: the drift grows with the distance of the code from mid-scale, so it is the trim and not
the offset that moves. The untrimmed offset of stage 1 is mostly threshold mismatch, which hardly
changes with temperature. The trim is the DAC's current over gm1, and with a fixed reference
current gm1 of the weak-inversion pair falls about as 1/T, so the same code trims about 19 %
more at 85 C than at 27 C. 26 codes from mid-scale are about 6 mV of trim, and 19 % of that is
1.2 mV. The first-cut DAC's mirror gain also rises with temperature (1.25 at tt, 1.59 at
ff_85C_1v32), which adds to it.

Fix (planned, not yet built): make a code trim the same input voltage at every temperature.
The DAC's unit current must then follow gm1 rather than the pair's current, for example from a
bias of its own whose current is a fixed voltage times a gm of the pair's kind, so that Iu / gm1
is constant. Lowering stage 1's mismatch, so that codes stay near mid-scale, shrinks the drift
too. The segmented DAC with long units removes the mirror-gain part. The row is a stretch row
and gates nothing.

Later: with the segmented DAC (mirror gain 0.99 at every corner) and the 30 uA first stage, the
CI run of this landing (`signoff run signoff/siatrim.toml`, schematic DAC, extracted chain) gave
drift_85C between -0.149 mV and +0.133 mV over the four samples (codes 58 to 66), inside
+-0.8 mV. The temperature term of Iu / gm1 is unchanged; it is small now because the codes stay
near mid-scale.
