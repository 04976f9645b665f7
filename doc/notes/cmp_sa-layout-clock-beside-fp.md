# cmp_sa layout: q stayed high at -16 mV from clkb beside fp

Seen: the first drawn comparator passed DRC and LVS, but benches/cmp_sa_cell.sp on the extracted
netlist (tt_27C_1v20, C only, `signoff sim signoff/cmp_sa.toml cmp_sa_cell`) found q high at
both ends of its +-16 mV range. At -16 mV the filter held fp 9.9 mV below fn before the clock
edge, and the latch still went the other way.

Cause: the clkb track ran beside the fp track, 0.8 um away, from the delay line to the logic,
about 100 um. Magic found 6.8 fF between clkb and fp and none between clkb and fn. Every clock
edge put about 8 fC on fp alone, about 16 mV across the filter's 0.5 pF. The equaliser, MPDP and
MPDN also stood in the logic, so fp and fn ran the whole height of the cell past the logic's
clocks.

Fix: fp and fn now run between the supplies (vdd beside fp, vss beside fn, both as far down as
the capacitors) and o1, o2; no clock track runs beside them. The equaliser, the pull-downs and
the output inverters were moved into the core's reset row, so fp, fn, o1 and o2 end in the
core. clkb and dl run beside the delay line, which was moved 4 um further from RFN and CF2. The
clkb coupling is now 0.09 fF to fp and 0.09 fF to fn (the layout of note
cmp_sa-layout-node-asymmetry).
