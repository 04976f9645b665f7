# cmp_sa layout: 7.5 mV of offset from the wiring of x1, x2, o1 and o2

Seen: with the clock moved away from fp (note cmp_sa-layout-clock-beside-fp), the extracted
comparator's offset at tt_27C_1v20 without mismatch was +7.46 mV (benches/cmp_sa_cell.sp,
C only), against 0.00 mV for the schematic in the same bench.

Cause: the latch's internal nodes are a few femtofarads each, and their wiring was not mirrored.
Scratch runs of the same bench with parts of the extracted capacitance removed gave 0.00 mV with
none, -8.0 mV with the capacitance to the supplies alone and -6.7 mV with only that of x1, x2,
o1, o2 and tail. In the single pair row (ABBA) the x1 strap lay at the bottom of the row and the
x2 strap at its top, beside the gate buses, so x1 had 0.5 fF more to the substrate. The reset
and latch rows gave each net of a pair a strap of its own length and height. The clkb bus of
the reset switches crossed only the right side's tracks.

Fix: the pair is two rows of single 1 um fingers, ABBA over BAAB, with the drain straps of the
second row in the opposite order, so that x1 and x2 each have one strap at the bottom of a row and
one at the top. In every other row the two nets of a pair share a level, each on its own side of
the axis, and a pair's straps and buses span the same length mirrored. The clkb, calb and eq
wires in the core reach as far left of the axis as right. The systematic offset is now -1.30 mV
at tt_27C_1v20 (same bench, extracted).
