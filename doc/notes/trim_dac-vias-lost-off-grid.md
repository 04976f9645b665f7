# trim_dac layout: strap vias that Magic wrote without a cut

Seen: the first drawn trim DAC failed LVS with 99 NMOS in the layout against 84 in the
schematic. The reference cascode MRC came out as 16 fingers in series, its strips joined to
neither ib nor vg, and two straps failed M3.a at 0.195 um.

Cause: the tier's strap heights are fractions of the row's width (w (i + 0.5) / n), so for
w = 1.83 um they fall between the 5 nm grid points. Each edge of a via square was snapped on its
own, which left some vias 0.195 um tall. Magic writes no Via2 cut into an area smaller than a cut
and its enclosure, so those strips were left open.

Fix: strap and bus heights are snapped before use, and a via square is drawn about a snapped
centre, so every via keeps its 0.2 um and its cut (layout/trim_dac.tcl, `square`).
