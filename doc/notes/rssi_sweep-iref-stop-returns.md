# rssi sweep: the stop on node iref came back with the comparator drawn

Seen: in CI run R14 the rssi sweep stopped at ss_0C_1v08 at 45.8 us with "Timestep too small;
trouble with node iref", the stop that doc/notes/rssi_sweep-gear-stops-at-ss_0C.md records and
that a 5 ns largest step had cured. The design then had the comparator drawn and extracted, the
chain's extraction merged and the wires between blocks in place. With one corner giving no
value, six rssi rows were not measured anywhere and CI failed.

Cause: numerical, as before. The rssi fixture fed lim_bias's reference input from an ideal
current source with 10 Mohm and nothing else, so iref is a high-impedance node whose only
capacitance is the bias diode's gate; small changes elsewhere move the time step at which it
stalls.

Fix: the fixture gives the reference input 1 pF, the pin and line that any reference current
reaches the block through. Run R15 (`signoff sim` of rssi and rssi_steps at the five corners)
measured every rssi row at every corner; the figures are in the README.
