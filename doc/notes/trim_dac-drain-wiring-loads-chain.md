# trim_dac layout: the elements' drain wiring costs the chain bandwidth

Seen: chain_ac at ss_85C_1v08 with the drawn DAC extracted (a scratch copy of siatrim.toml with a
trim_dac layout key) gave 25.06 MHz against 26.87 MHz with the DAC's schematic, where the limit
is 25 MHz. The first cut of the layout had 23 fF of wiring on op1, 27 fF on on1 and near 180 fF
on each element's drain node (du0 to du6, db3 to db0, dh), most of it to the neighbouring lanes.

Cause: the unit drains sit at the reference drain, about 70 mV below op1 and on1, so a steering
switch works near the edge of saturation and does not hide its source node from its drain. Part
of each drain node's capacitance then appears on op1 or on1. With the drain nodes' capacitors
scaled to 5 % the same run gave 26.65 MHz; with those on op1 and on1 scaled to 5 % it gave
25.55 MHz.

First fix: the unary switches in one row a side, the outputs' straps beside the drain that ends
first, and the drain lanes and buses at 1.2 um pitch. op1 and on1 then carried 14.5 and 17 fF, a
unary drain about 97 fF and the LSB's 75 fF. Against a schematic figure of 26.55 MHz (the chain
had changed since), that layout gave 25.16 MHz. Scaling its drain nodes' capacitors gave
26.17 MHz at 20 %, 26.30 MHz at 10 % and 26.45 MHz at none, so the drains' wiring had to fall
to a few femtofarads each to leave margin.

## 1. Second fix

The array was redrawn so that no drain leaves it for a bus. Every figure below is from chain_ac
at ss_85C_1v08 with the drawn DAC extracted, as above.

- The elements stand in the two inner columns only, in stacks outward from a street across the
  array's middle, each element's units in one column on each side of the street. The reference
  fills the rest. Every centroid stays at the centre.
- The inner columns face one centre channel. A stack's lane runs from the street to its own
  units and steps there to the column's side, so every unit's strap is short.
- The switches stand in a tier in the street, beside the lanes' ends. Their gate lines, op1, on1
  and vss run on Metal5 to the periphery's tracks.

The first draw of this gave 25.23 MHz, with drains of 16 to 32 fF, but op1 and on1 at 33 and
30 fF, 8.7 fF of it between them. Their Metal5 links ran side by side across the periphery's
channel. With the links at the two ends of the street's stack, vss between the outputs' tracks,
the drain tracks and lanes further apart, and the outputs' periphery tracks nearest the array,
op1 and on1 carry 16.5 and 19.6 fF and the drains 4.5 to 27.5 fF. The run gives 25.79 MHz, and
26.08 MHz at ff_85C_1v32.

## 2. What is left

On the third draw (25.72 MHz), scaling op1's and on1's capacitors to 5 % gave 26.20 MHz, and
scaling the drains' gave 26.27 MHz. The two cost about the same, so neither alone can restore
the schematic's bandwidth. What remains on the drains is mostly the unary lanes, up to 77 um each,
and the street, whose drain tracks span the switch tier's height. What remains on op1 and on1 is
their 120 um links to the periphery and their straps in the tier. Switches in fewer rows, a
shorter street and output pins at the street's end would each take part of it.
