# Model: rssi against the transistors, four attempts

The model computes rssi from its own stages' outputs through the detector law and the summing
load, each law taken from block runs at the corner (benches/rssi_blocks.sp), and the rssi bench
compares it with the transistors' sweep over the range (row model_rssi, at most 1 dB). The
transistors are the chain with its detectors, drawn and extracted, as the rssi bench runs them.

## 1. Attempts 1 and 2

Attempt 1 took the load as a linear resistor. The model was 10.3 dB from the transistors at tt on
the schematic.

Attempt 2 added the summing mirror's compression to the load, v = I (R - c ln(I / 1 uA)),
fitted from the load's DC sweep (LOAD_COMPRESSION_OHM). The model came to 3.5 dB at tt. The rssi
bench then gave 3.64 dB (tt_27C_1v20), 2.98 dB (ss_85C_1v08), 4.64 dB (ff_0C_1v32) and 2.61 dB
(ff_85C_1v32).

## 2. Attempt 3

### 2.1 Where the error sat

The rssi bench at tt (`signoff sim signoff/siatrim.toml rssi --corner tt_27C_1v20`, attempt 2's
model) was compared level by level. The model was 1 dB high at the lowest level, crossed zero
near 0.4 mV, and fell 3 to 4.8 dB low from 3 to 75 mV. Over the range (0.42 to 13.4 mV) its slope
was 8.8 mV/dB against the transistors' 9.9 mV/dB. The table gives some of the levels.

| level (mV peak) | model (mV) | transistors (mV) | error (dB) |
|---|---|---|---|
| 0.212 | 197.98 | 188.31 | 0.95 |
| 0.424 | 212.23 | 214.01 | -0.17 |
| 1.194 | 273.79 | 293.60 | -1.94 |
| 3.366 | 358.66 | 390.32 | -3.11 |
| 9.487 | 447.44 | 484.52 | -3.64 |
| 53.35 | 593.41 | 642.52 | -4.82 |
| 300.0 | 734.09 | 743.67 | -0.94 |

A scratch transient then split the error among the blocks. It ran the chain on the schematic at
tt with each detector's output through its own zero-volt source into the summing node, the
mirror's copy through another, and 21 levels from 0.3 to 300 mV held 3 us each, with the bench's
centring and 0.15 mV DC input. Each figure below is a mean over the last tone period of a level.

- The load is not the cause. The load's fitted law, given the summed detector current of the
  run, gives the run's rssi within 1 mV (0.1 dB) at every level.
- The stages are the main cause. At 0.85 mV input, stage 6 swings 439 mV (half peak to peak),
  where the model's tanh stages swing 211 mV. A stage's DC sweep (block run) has a gain of 2.48
  at zero input, 10 at 40 mV and reaches 367 mV at 60 mV, where the tanh of STAGE_SWING (0.488
  V) gives 148 mV. Each load carries its side of the pair's current less the bleed, so the
  stage gains more as one load's current runs out. Below that point the sweep follows y = G X
  atanh(x/X) within 2 mV with X = 47 mV. The model's detectors turned on 3 to 4 dB of level later
  than the chain's.
- Stage 1 starves sooner in the chain. Its gain at zero input is 2.75 in the chain, and its
  output reaches 177 mV at 37 mV input. A DC sweep of lim_stage1 alone gives 2.14 and X = 54 mV.
  With the trim DAC at code 64 on its outputs it gives 2.69 and X = 40 mV, because the DAC's
  current also runs through the stage's loads.
- The detector law, applied to the run's own waveform of each stage, gave each detector's
  current within 33 nA, in two ways. At rest every detector ran 18 to 28 nA low (0.14 uA in sum,
  1.2 dB at the bottom). The block run held each detector's drains with its own mirror diode at
  0.17 V, while the chain's diode carries the summed current at 0.25 to 0.33 V, and the small
  devices of length 0.13 um lose current as their drains rise. At full current each stage's
  detector ran 16 nA high (0.7 dB at the top). The block run drove the detector about a fixed
  common mode, while a limiting stage's output common mode falls, which gives the detector's
  tail more drain voltage.
- The gain at 2 MHz and the 0.15 mV DC input are carried correctly. At the lowest level stages 1
  to 4 swing and sit at DC within 5 % of the model's. The mirror's copy ratio, 0.35 to 0.28 of
  the summed current over the levels, is inside the load's law above.

### 2.2 Change

The model's stage law became y = S tanh(G X atanh(x/X) / S), and y = S beyond x = X. G is the
stage gain from the chain's gain, S the limit and X the starving input, both from the stage's
DC sweep. S is the output at the sweep's flat ends, and X is solved so that the law passes
through the input at which the output reaches half its limit (rssi_measure.stage_law). Stage 1
has its own S and X (STAGE1_SWING, STAGE1_STARVE_V) from a new block run of lim_stage1 with the
trim DAC at code 64, loaded by a stage. With X at its default (1 kV) the law is the old tanh, so
the duty bench's model is unchanged.

The block runs changed in two places. The stages' detector now reads the swept stage's own
outputs, and its law is fitted against that stage's differential output. Each detector's
mirror diode takes 4 uA more from a bench source, the other detectors' current near the middle
of the range, so that the drains sit at 0.285 V at tt, where the chain's mirror holds them. At
tt the fitted It went from 1.285 to 1.299 uA and K from 10.21 to 11.31, while VT stayed near 50
mV.

### 2.3 Result

The table gives model_err_db from the rssi bench after the change, one run a corner
(`signoff sim signoff/siatrim.toml rssi --corner NAME`, chain and detectors extracted, load on
the schematic).

| corner | range (mV peak) | attempt 2 (dB) | attempt 3 (dB) | whole sweep, attempt 3 (dB) |
|---|---|---|---|---|
| tt_27C_1v20 | 0.42 to 13.4 | 3.64 | 0.56 | 0.71 |
| ss_85C_1v08 | 0.42 to 3.37 | 2.98 | 0.40 | 1.11 |
| ff_0C_1v32 | 0.42 to 75.4 | 4.64 | 0.64 | 0.64 |
| ff_85C_1v32 | 0.42 to 3.37 | 2.61 | 0.92 | 1.12 |

The last column is the largest error over every level of the sweep (0.21 to 300 mV), beyond the
range. The row is met at the four corners run. At ff_85C_1v32 the model stands 0.3 to 1.1 dB
high at every level from 0.6 mV up, an offset rather than a slope, and its slope of 8.95 mV/dB is the
least of the corners. At ss_85C_1v08 the model falls 1.1 dB low near 75 to 106 mV, outside
today's range. ss_0C_1v08 was not run, because its sweep stops with a time step too small (the
rssi rows' pending reasons).

The other model figures did not move. model_params at tt gave the same gain, bandwidth and step
(47.78 dB, 30.41 MHz, 0.1889 mV) before and after the change, and the duty case of
tests/test_model_simulators.py gave the same codes and duties (48.08 % and 49.28 %) from both,
since the duty bench leaves the starving input at its default.

The offset at ff_85C_1v32 comes from the stage law past half its limit. The same scratch
transient at ff_85C_1v32 gives the run's rssi from the detector law on the run's own waveforms
within 0.3 dB, and from the load's law within 0.15 dB. The stage's DC sweep there goes from half
its limit to 0.87 S between 51 and 100 mV of input, while the law covers the same between 51
and 56 mV. In the chain, at 1.69 mV input stage 5 swings 259 mV against the law's 386 mV, and at
4.75 mV stage 4 swings 300 mV against 386 mV. A law with a gradual approach to its limit would
take a second shape parameter from the stage's DC sweep.

What is left: the model gives all six stages one gain, while stage 1 runs near 2.7 in the chain
against 2.55 for the mean. The input detector at full sensitivity uses the stages' detector
law, fitted on a stage output whose common mode falls, while the chain's input holds its common
mode. The duty bench still runs the tanh law with its fixed STAGE_SWING.

## 3. Attempt 4

### 3.1 Where the error sat

Run R4 (`signoff sim signoff/siatrim.toml rssi --corner` at five corners, attempt 3's model) gave
model_err_db 0.54 (tt_27C_1v20), 1.19 (ss_0C_1v08), 0.30 (ss_85C_1v08), 0.59 (ff_0C_1v32) and 0.85
(ff_85C_1v32). At ss_0C_1v08 the range is 0.42 to 75 mV. The model stood 0.7 dB high at the
bottom, 0.73 dB low from 13 to 38 mV and 1.19 dB low at 75 mV, so its slope was lower than the
transistors'. Three block laws were checked against block runs at ss_0C_1v08.

- The summing load is the cause. Its law was fitted over 0.5 to 10 uA of summed current. At 1.08 V
  the load's output runs out of headroom above about 8 uA (760 mV at 9 uA, 807 mV at 10 uA), and
  its incremental transresistance falls from 97 kohm at 1 uA to 40 kohm between 9.5 and 10 uA.
  The fit took those points in and came out 3 to 4 mV (0.3 to 0.4 dB) below the load's own DC
  sweep from 4.5 to 7.5 uA, which is where the rssi sits from 13 to 75 mV of input. It ran 31 mV
  above the sweep at 10 uA.
- Stage 1's gain differs from the shared one but is not the cause. The block run of lim_stage1
  with the trim DAC at code 64 gives 2.75 at zero input, against STAGE_GAIN 2.60 from the chain's
  gain. Giving stage 1 its own gain, with the other five stages sharing the rest of the chain's
  gain, was tried in the model on R4's levels. It took ss_0C_1v08 only to 1.10 dB, left the dip
  at 53 to 106 mV in place and raised ff_85C_1v32 from 0.85 to 1.07 dB, so it was not kept.
- The input detector's law is close to the stages' detector law. A scratch DC sweep of rssi_det
  at the chain's input level (vcm, 440 mV) on ibp2, with its mirror diode held as in the block
  run, fitted It 1.21 uA, K 12.0 and VT 44.3 mV, against 1.26 uA, 12.6 and 44.9 mV for the stages'
  detector. The current differs by at most 12 nA from 0 to 100 mV, about 0.1 dB at the load.

### 3.2 Change

The load's law is now fitted only up to the current at which the load's incremental
transresistance first falls below 0.75 of its value at 1 uA, and never above 10 uA
(rssi_measure.load_fit_top). The rssi bench prints that current as load_fit_top_ua. It is 8 uA
at ss_0C_1v08 and 7 uA at ff_85C_1v32. The model itself did not change.

### 3.3 Result

The table gives model_err_db over the range from the rssi bench after the change
(`signoff sim signoff/siatrim.toml rssi --corner ss_0C_1v08,ff_85C_1v32 -j 2 --out
build/sim-a4`), beside run R4. The transistors' levels are the same as R4's at both corners.

| corner | range (mV peak) | R4 (dB) | attempt 4 (dB) | whole sweep, attempt 4 (dB) |
|---|---|---|---|---|
| ss_0C_1v08 | 0.42 to 75.4 | 1.19 | 0.77 | 1.22 |
| ff_85C_1v32 | 0.42 to 3.37 | 0.85 | 0.81 | 0.81 |

At ss_0C_1v08 the model now runs from +0.77 dB at 0.6 mV to -0.62 dB at 75 mV. Beyond the range
it rises to +1.22 dB at 300 mV, where the summed current passes the fit's top and the law keeps
rising while the load limits.

The rssi bench was not run at the other three corners. The model alone was run with the new load
parameters over R4's levels and transistor values at those corners, which gave 0.55 dB
(tt_27C_1v20), 0.41 dB (ss_85C_1v08) and 0.64 dB (ff_0C_1v32). The fit's top there is 7.5, 7.5
and 7 uA.

The other model figures did not move. model_params at tt_27C_1v20 gave 47.78 dB, 30.41 MHz and
0.1889 mV (`signoff sim signoff/siatrim.toml model_params --corner tt_27C_1v20 --out
build/sim-a4-params`), and tests.test_model, tests.test_model_rssi, tests.test_model_simulators
and tests.test_rssi pass.

What is left: the model is still 0.6 to 0.9 dB high at the bottom of the range at ss_0C_1v08,
and the stage law's abrupt approach to its limit (section 2.3) still sets the offset at
ff_85C_1v32.
