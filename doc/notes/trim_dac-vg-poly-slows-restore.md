# trim_dac drawn: the units' gate poly slows the restore

Seen: with the drawn DAC extracted in the whole circuit (its layout key in a copy of
signoff/siatrim.toml, the gate lines already short), whole_restore gave the DAC's full scale at
done 0.039, 0.078, 0.257, 0.038 and 0.202 units from its final value at tt_27C_1v20, ss_0C_1v08,
ss_85C_1v08, ff_0C_1v32 and ff_85C_1v32 (run build/r13-restore), against 0.019 to 0.137 on the
DAC's schematic (0.133 at ss_85C_1v08, build/sim-S-rest) and the row restore_settle's 0.25.
The element's own device current in the merged extraction (a probe on a scratch copy of the
deck, build/sim-dev) gives 0.249 units at ss_85C_1v08 and 0.190 at ff_85C_1v32, so the figure
read from vg is 0.008 to 0.012 units high there, and the true error also sits at the bound.

Cause: vg carries 1.79 pF to the substrate in the extraction, none of it in the schematic. Each of
the 453 units on vg has 30 um long gate poly whose edges and end caps run over the field oxide:
about 61 um of poly edge at 44.5 aF/um and 11 um2 at 87 aF/um2 by the kit's Magic rules, 3.7 fF a
unit, 1.7 pF in all. The reference diode's time constant after the kick grows by about 8 %, and the
kick's level error (up to 24 units) decays that much more slowly before done. Scaling the kick's
own nets' capacitance to 5 % moved ss_85C_1v08 only from 0.257 to 0.227 (build/sim-K-rest).

Not fixed here: the poly is the units' own geometry, and a stronger or longer settling is a change
of the kick or of done's edge. The third release moves done to the third edge and makes the kick
land within about 2 units of the diode's level, which leaves the restore a wide margin with this
capacitance. Until then the whole-circuit rows run on the DAC's schematic, and signoff/pending
says so.
