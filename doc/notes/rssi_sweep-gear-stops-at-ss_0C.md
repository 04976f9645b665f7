# rssi_sweep: the transient stops at ss_0C_1v08 with a 10 ns largest step

Seen: at ss_0C_1v08 the rssi sweep's transient stopped at 61.5 us with "Timestep too small;
trouble with node iref", during the 150 mV level, so the corner gave no rssi figure. The deck ran
Gear integration (the header's) at a relative tolerance of 1e-3 with a largest step of 10 ns. A
run that saved iref, the bias lines, vcm and the stage outputs showed every node smooth and the
step at its 10 ns ceiling up to the stop, so the cause is numerical, not in the circuit.

Runs of the same sweep (scratch copies of the deck, extracted chain):

| integration, tolerance, largest step | tt_27C_1v20 | ss_0C_1v08 | ss_85C_1v08 | ff_0C_1v32 | ff_85C_1v32 |
|---|---|---|---|---|---|
| Gear, 1e-3, 10 ns (as committed before) | ends, 306 s | stops at 61.5 us | ends | ends | ends |
| trapezoidal, 1e-3, 10 ns | ends, 184 s | ends, 204 s | stops at 82.5 us | stops at 56.3 us | stops at 46.3 us |
| Gear, 1e-4, 10 ns (the project's tolerance) | ends, about 25 min | not run to the end | | | |
| Gear, 1e-3, 5 ns | ends, 490 s | ends | | | ends, 428 s |

The thread-seconds were taken with the machine loaded by other runs, so they compare only
roughly. Against the run at 1e-4, the tt level means moved by at most 0.70 mV with Gear at 1e-3
and 10 ns, 1.37 mV with the trapezoidal rule and 0.61 mV with Gear at 1e-3 and 5 ns.

Fix: Gear at 1e-3 with a largest step of 5 ns. Note that the range's figure at tt is 30 dB in the
1e-4 run and 39 dB in the 5 ns run for level means within 0.61 mV of each other: the fit's error
is 0.92 to 1.13 dB over spans from 27 to 48 dB, so the 1 dB bound cuts it where the law's own
ripple happens to cross.
