# sar_io: Icarus co-simulation runs in the first analysis of a session only

Seen: a deck that runs `tran` twice in one ngspice 45 session (also with `reset`, and with
`alterparam` then `reset`) finds the code in the first transient only. Every later analysis
prints `Instance: a.xdut.alogic Message: Warning: mismatched XSPICE/co-simulator input
counts: 12/0` (and the same for outputs); the logic's outputs stay at 0, done never rises.

Cause: d_cosim reloads the co-simulator at each analysis, but Icarus's libvvp keeps its state
from the first run inside the process, so the second start finds no top-level ports.

Fix: one transient per ngspice session for anything that needs sar_cal through ivlng
(calibrate, then every later measurement, in the same transient). The same RTL built with
Verilator (`ngspice -- /usr/local/share/ngspice/scripts/vlnggen rtl/sar_cal.sv`, a shared
library named in `simulation=`) restarts correctly: four transients in one session (plain,
again, after reset, after alterparam and reset) each found their code (40, 40, 40, 20 for
thresholds 40.5, 40.5, 40.5, 20.5). A bench that must hold one mismatch sample across several
analyses (the drift bench) needs that build or separate sessions with restore.
