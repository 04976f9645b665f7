# cmp_sa: offset through the filter spreads past 6 mV over mismatch samples

Seen: benches/cmp_sa_cell.sp over six fixed-seed mismatch samples at tt_27C_1v20 gave -7.70 to
+4.64 mV on the extracted comparator and -9.64 to +2.36 mV on the schematic (`signoff sim
signoff/cmp_sa.toml cmp_sa_cell --samples 6`, with and without `--schematic`). The aim of an
offset under 6 mV over the samples was missed by both views.

Cause: the figure is the differential input at ip, in where q changes, through the calibration
filter. The filter passes about 0.67 of a DC input in its window, so the comparator's own
offset (input pair about 2.2 mV a sigma, then the latch) appears about 1.5 times larger at its
ports, which is where the calibration nulls the chain's output.

Fix: none in the circuit. The row cmp_offset in signoff/cmp_sa.toml bounds the offset at 12 mV,
which is 0.06 mV at the chain's input at 46.2 dB, the least gain of the extracted chain over the
corners: the comparator's share of the residual offset budget holds. The model's calibration
study assumes a comparator offset of 2 mV a sigma and should be rerun with about 4 mV.
