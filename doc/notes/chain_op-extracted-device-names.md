# chain_op: the drawn chain's devices have no schematic names

Seen: once lim_chain was judged as drawn (signoff/siatrim.toml lists it with its layout),
chain_op stopped with a missing vector: its deck named the pair and tail devices as
`@n.xchain.x1.xmt.nsg13_lv_pmos[vds]`, but the extracted chain is flat, its fingers numbered
(`xchain.x12`), with no stage subcircuits.

Cause: the deck tied the headroom figure to the schematic's hierarchy, which the extraction
does not keep.

Fix: chain_op is a command bench (benches/chain_op.py) that reads the netlist signoff simulates
and finds the devices by their nets: every PMOS whose source or drain is a stage's common
source (cs, or x<k>_cs when extracted) and whose source and drain differ, so the dummies drop
out; the stage-1 pair is the devices gated by ip. The same code serves the schematic and the
extraction (tests/test_chain_op.py holds both). Headroom at ss_0C_1v08: 39.6 mV on both.
