# trim_dac layout: the switches' gate lines draw their charge from ib

Seen: bench whole at tt_27C_1v20 on the extracted DAC put the full scale 0.18 units off its final
value at the MSB's decision and up to 1.6 units off at the later decisions, against 0.007 and
0.034 on the DAC's schematic. The switches' gate lines (gnu0 to gnu6, gpu0 to gpu6, gnb3 to gnb0,
gpb3 to gpb0, gnh, gph) carried 50 to 89 fF each in the extraction, against about 2 fF on the
schematic. With their capacitors scaled to 5 % in a scratch netlist the same bench gave 0.0045
and 0.11 units.

Cause: each gate driver's PMOS has its source on ib, the reference cascode's gate node vc. A gate
line that rises to vc takes its charge from ib, and that charge is missing from the reference
diode, so vg and every element's current dip and recover with the diode's 0.2 us. In that layout
the drivers stood in two tiers at the periphery, and each gate line ran from there on a Metal4
track, a Metal5 link along the street and a Metal2 bus across the centre channel to its switch,
beside the 23 other gate lines for most of its length.

Fix: every switch's two gate drivers stand in the switch's own row of the street tier, the NMOS
right of the switches and the PMOS in a well at ib beyond them. A driver's output rises on Metal3
to its switch's gate bus, which spans only the switch and its two drivers, and the gate buses
keep an empty level between each other and from the inputs. The long lines are now the drivers'
inputs (t0 to t6, b0 to b3, their complements, cal and calb), which the logic drives from vdd,
on tracks right of the tier with short Metal5 links to the periphery. The drivers' vss and ib
straps share the first two strap levels with straps that end at the switches. op1 and on1 lost
their Metal5 links, and their pins now stand on their street tracks.

## 1. Figures

The capacitances below are from `signoff extract signoff/trim_dac.toml`, summed per net by
scripts/net_wiring.py. The whole-circuit figures are from bench whole at tt_27C_1v20 with no
mismatch sample, and the bandwidth from chain_ac, both on the merged extraction of `make layout`.

| figure | gate drivers at the periphery | gate drivers beside the switches |
|---|---|---|
| gate lines, each | 50 to 89 fF | 3.4 to 6.0 fF |
| op1, on1 | 16.5, 19.6 fF | 13.4, 15.3 fF |
| du0 to du6 | 18.3 to 27.5 fF | 19.3 to 28.2 fF |
| dac_fs_err_lsb (MSB decision) | 0.18 | 0.012 |
| dac_fs_later_lsb (worst later decision) | 1.6 | 0.14 |
| chain_ac bandwidth at ss_85C_1v08 | 25.79 MHz | 25.86 MHz |
| chain_ac bandwidth at ff_85C_1v32 | 26.08 MHz | 26.16 MHz |

A first draw with the gate buses at the tier's 0.45 um pitch gave gate lines of 5.7 to 10 fF,
most of it to the neighbouring gate buses, hence the empty levels. The street tier is about 11 um
taller than before, so the drain tracks grew by about 1 fF each, and the bandwidth still rose
because op1 and on1 lost their links.

The same bench on the new layout at ss_85C_1v08 gives 0.020 units at the MSB's decision and
0.15 at the later decisions, and at ff_85C_1v32 0.008 and 0.12 (no mismatch sample).
