# drift: the expanded deck defined lim_chain beside the extracted one

Seen: benches/drift.sh writes its own netlist by expanding benches/drift.sp, whose top cell
includes spice/lim_chain.spice (the schematic chain with its estimated wire loads), while
$SIGNOFF_NETLIST already holds the extracted lim_chain. Each run held two definitions of
lim_chain, and which one ngspice used was not stated anywhere.

Cause: signoff drops a deck's own includes of a listed cell, but a command bench that expands
the deck itself must do the same.

Fix: drift.sh drops from the expanded deck every subcircuit that the sign-off netlist defines,
and stops if one is still defined twice. The drift figures of the CI runs before and after the
fix are the same (samples 1 and 2: -0.007 and +0.152 mV), so the extracted chain had been used.
The model bench (benches/model.py) does the same drop.
