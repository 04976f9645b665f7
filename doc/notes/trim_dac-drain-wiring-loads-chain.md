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

Fix so far: the unary switches in one row a side, the outputs' straps beside the drain that ends
first, and the drain lanes and buses at 1.2 um pitch. op1 and on1 now carry 14.5 and 17 fF, a
unary drain about 97 fF and the LSB's 75 fF, and the run gives 25.45 MHz. What is left is the
length of the drain wiring (a lane in each of two channels the array's height, a bus along its
foot): the switches placed at the array's foot, each element's lanes no longer than its own units,
or switches whose drain-source voltage is larger would remove most of it.
