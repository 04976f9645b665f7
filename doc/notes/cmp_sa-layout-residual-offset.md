# cmp_sa layout: 1.3 to 2.4 mV of offset left by one-sided wiring

Seen: after the fix of note cmp_sa-layout-node-asymmetry, the extracted comparator without
mismatch still read -1.30 mV at tt_27C_1v20 and -2.39 mV at ff_85C_1v32 (benches/cmp_sa_cell.sp,
C only), against 0.00 mV for the schematic. With six mismatch samples, one sample at ff_85C_1v32
read -12.42 mV, past the row cmp_offset.

Cause: a few tens of attofarads on one side of the latch. Scratch runs of the same bench at
tt_27C_1v20 averaged the extracted capacitances of a pair with their mirror images, one group at
a time. Averaging those of o1 and o2 moved the offset by 1.4 mV, those of x1 and x2 by 0.6 mV,
and within o1 and o2 the coupling to clkb (16 aF apart) by 0.7 mV and to eq (29 aF apart) by
0.3 mV. The drawing gave these sources:

- The latch's o1 and o2 buses lay on two levels. In the n row o1 was the lower one, nearer the
  reset row's eq and clkb buses, and in the p row the upper one, nearer the tail switch.
- The o1b and o2b tracks stood among the logic's tracks, right of the core, so the o1b straps
  crossed the whole core, over the o1 and o2 tracks, and o2b's crossed half of it.
- The first pair row had x1 on its lowest strap, next to the n tier, and the second had x2 on
  its lowest strap, next to the first row's fn bus.
- The vdd strap of the tail row and the vss strap of the latch's n row crossed one side's tracks
  only, and the fp track ran 0.45 um further than the fn track.

Fix: the o1 and o2 buses of both latch rows swap levels at the axis (a Metal2 jog for one net, a
Metal3 jumper for the other), so each net is low on one side and high on the other. o1b and o2b
have their own tracks at -5.6 um and +5.6 um, 1.6 um from sp and sn, and share a strap level in
the reset and tail rows. Both pair rows have tail on their lowest strap. In the core, the supply
straps reach as far left of the axis as right, and the tracks of each pair run over the same
height. The offsets without mismatch, extracted, are now -0.08 mV (tt_27C_1v20), +0.05 mV
(ss_0C_1v08), -0.05 mV (ss_85C_1v08), -0.27 mV (ff_0C_1v32) and -0.45 mV (ff_85C_1v32), from
single runs of `signoff sim signoff/cmp_sa.toml cmp_sa_cell --samples 0` at each corner.
