# rssi_steps: the transient stopped at ss_0C_1v08 with reltol 1e-3

Seen: the first rssi_steps run at ss_0C_1v08, with the sweep deck's relative tolerance of 1e-3,
stopped at 20.26 us with a time step too small on node iref, 2.25 us into the 300 mV hold that
follows the step up from 30 mV. The long rssi bench had stopped the same way at 61.5 us, which
its schedule puts on the staircase at a level of 0.1 to 0.2 V peak (for any floor from 0.30 to
0.45 mV), before its 20 dB steps. A rerun that saved more nodes showed nothing unusual up to the
stop: iref held 0.5364 V, the bias node behind it 0.3672 V, vcm 0.440 V, and the stage outputs
swung between vss and 0.50 V at each crossing of the 300 mV tone, as they had for the two
microseconds before. The tt_27C_1v20 and ss_85C_1v08 runs at 1e-3 completed.

Cause: numerical, not found in the circuit. Every node stayed smooth until the step that failed,
and the same deck at the project's own 1e-4 ran through the same crossing.

First fix: the 20 dB steps ran at the project's relative tolerance of 1e-4, and only the long
staircase kept 1e-3. The settling read the same at both tolerances where both completed (0.613 dB
at tt_27C_1v20, 0.849 dB at ss_85C_1v08), but the 22 us transient took 224 to 269 s of one thread
at the five corners at 1e-4 (one `signoff sim` of rssi_steps at each, two at a time), against 98 s
at tt at 1e-3.

Fix: both transients run at 1e-3 with the deck's largest step cut from 10 ns to 5 ns, which also
carries the staircase through at ss_0C_1v08 (the runs are in the note on the rssi sweep's stop at
ss_0C_1v08). rssi_steps at 1e-3 and 5 ns (`signoff sim signoff/siatrim.toml rssi_steps --corner
ss_0C_1v08,tt_27C_1v20 -j 2`, chain extracted): 0.814 dB at ss_0C_1v08 in 134 s, 0.615 dB at
tt_27C_1v20 in 131 s.
