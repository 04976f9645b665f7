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

Fix: the 20 dB steps run at the project's relative tolerance of 1e-4, and only the long
staircase keeps 1e-3 for its time. The command bench now adds the staircase's tolerance, so the
shared deck carries none. The settling read the same at both tolerances where both completed
(0.613 dB at tt_27C_1v20, 0.849 dB at ss_85C_1v08). The price is time: the 22 us transient took
224 to 269 s of one thread at the five corners at 1e-4 (one `signoff sim` of rssi_steps at each,
two at a time), against 98 s at tt at 1e-3.
