# model: Verilator's time in a product, and its own noise sequence

Seen: the model bench (benches/model_tb.sv) built with `verilator --binary --timing` found the
same codes as in Icarus, but its duty differed by 0.08 pp (50.92 % in Icarus, 51.00 % in
Verilator, a 5 mV tone with a 0.5 mV residual). Every time in its samples file was a whole
nanosecond (10120.0 ns for the rows at 10120.05, 10120.15 and 10120.25 ns).

Cause: Verilator 5.046 truncates $realtime to whole time units when $realtime is a factor of a
product. `$realtime * 1.0e-9` gave 4.0e-9 at 4.95 ns, and `$realtime * 2.0` gave 8.0, while
`$realtime`, `$realtime / 2.0`, `$realtime - 1.0` and `($realtime - 1.0) * 1.0e-9` were right.
The samples file wrote `$realtime * 1.0e-9`, so the duty's window and edges moved. The tone and
the filter's release read $realtime only in differences and were not affected.

Fix: the testbench reads $realtime into a real variable first and scales the variable. The
samples file from Verilator is now byte for byte the one from Icarus, and Icarus's is unchanged.
tests/test_model_simulators.py runs one model bench case in both and compares the codes and the
duty.

Also seen: the two simulators draw different sequences from `$dist_normal` for the same seed (seed
3 gives 1436772 in Verilator and -374984 in Icarus, of a sigma of 1000000). A run with decision
noise (CMP_NOISE above zero) therefore differs between them: 6 of 50 calibration draws landed one
code apart. The model bench runs without decision noise and is not affected. The calibration
record stays in Icarus, and so do its 1000 draws, which Verilator would build as 1000 modules,
one for each die's parameters (22 s to build 50).
