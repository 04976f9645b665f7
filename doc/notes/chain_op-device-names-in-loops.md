# chain_op: device names built in a loop were not expanded

Seen: the first chain_op deck stopped at every corner with "no such device or model name
n.xchain.x" and printed no headroom figure.

Cause: the deck built each device's name from the loop variables as
@n.xchain.x$k.x$d.nsg13_lv_pmos[vds]. ngspice reads $k.x... there as the name of a vector with a
field, not as the variable k, so the substitution stops after "x".

Fix: write the loop variables in braces, @n.xchain.x{$k}.x{$d}.nsg13_lv_pmos[vds]. The deck now
prints sat_margin_mv and the device that sets it, and the hand reading of x1.xm1 agrees: its Vds
from the node voltages, v(xchain.x1.cs) - v(on1), equals the model's vds (400.8 mV at
tt_27C_1v20, schematic).
