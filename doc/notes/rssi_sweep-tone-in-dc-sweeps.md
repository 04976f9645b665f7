# rssi_sweep: a tone present at time zero moves the centring

Seen: on the first run of the rssi sweep, the centring input found in the sweep's own session was
-0.350 mV against -0.140 mV in the chain's noise session of the same netlist, and with a 30 mV
tone the fine centring sweep found no crossing at all.

Cause: the tone is a B source, 0.5 v(amp) sin(2 pi f time) a side. In a DC sweep ngspice gives a
B source's time the swept value (a three-line deck with v = time shows it), so the tone was not
zero during the centring sweeps. The coarse sweep's 0.2 mV steps are whole tone periods at 2 MHz,
which hid it there.

Fix: the level's PWL starts from zero at time zero and reaches the first level 10 ns later, so
the DC sweeps see no tone.
