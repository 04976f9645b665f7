# rssi_sweep: Gear integration stops at ss_0C_1v08

Seen: at ss_0C_1v08 the rssi sweep's transient stopped at 61.5 us with "Timestep too small;
trouble with node iref", during the 150 mV level, so the corner gave no rssi figure. The run used
the header's Gear integration with the deck's relative tolerance of 1e-3.

Cause: the 150 mV and higher levels swing the chain's input stage hard at the slow, cold corner,
and the iref node (the bias cell's diode, fed by the bench's 10 uA source with its 10 Mohm) is
the node whose error the step control could not bring within tolerance. Gear at 1e-3 is the
combination that fails. The header's 1e-4 with Gear ran past the point but took about twice the
time.

Fix: the sweep deck integrates by the trapezoidal rule (`.options reltol=1e-3 method=trap`). Run
of the committed bench (`signoff sim signoff/siatrim.toml rssi --corner
tt_27C_1v20,ss_0C_1v08`, chain extracted): ss_0C_1v08 runs to the end (204 s of one thread), and
tt_27C_1v20 took 184 s against 306 s with Gear. The tt level means moved by at most 1.85 mV (0.18
dB, at 3.4 mV peak) against Gear, and the range's end moved from 13.4 mV to 37.8 mV: the fit's
1 dB bound sits close to the law's own ripple, so the range figure follows such small moves.
