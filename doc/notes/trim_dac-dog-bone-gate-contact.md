# trim_dac layout: gate risers too close to dog-bone source and drain pads

Seen: DRC reported M1.b (Metal1 spacing 0.16 um against 0.18 um) at the gate risers of the
0.15 um and 0.24 um switches and inverter NMOS.

Cause: the kit's generator gives a finger under 0.3 um wide dog-bone contacts, whose Metal1 pads
reach higher above the channel than a 0.3 um finger's, and it places the poly contact higher to
match. The tier took the riser's foot from the finger's width alone, as for wider devices.

Fix: for a single finger under 0.3 um the riser starts at the generator's poly contact (0.155 um
above the cell's origin at w = 0.15 um, 0.18 um at w = 0.24 um), which DRC then passed.
