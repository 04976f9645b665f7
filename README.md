# Siatrim

Siatrim is a self-calibrating limiting amplifier on IHP SG13G2 for the 2 MHz low-IF,
constant-envelope receiver of a wearable health-monitor radio. Six DC-coupled gain stages turn a
5 mV input tone into a rail-to-rail square wave for the frequency demodulator. The offset that
would otherwise saturate the chain is cancelled by a 7-bit trim, which a successive-approximation
search finds once after enable with the inputs shorted. No continuous offset servo is used, so the
receiver needs no 100 nF external capacitor and no pin for it. The specified residual input
offset after calibration is at most 0.4 mV.

## 1. Design

### 1.1 Block diagram

The signal runs from the source through the input switches and the six stages to the slicer. The
trim current is steered into the outputs of the first stage, and the comparator reads the last
stage during calibration.

```
                   cal                                    op1/on1
 inp --Rs--+-->[in_sw]--ip/in-->[lim_stage1]--+-->[lim_stage] x5--op/on--+-->[slicer]---> dout
 inn --Rs--+      ^                           |                          |
                  vcm                    [trim_dac] <-- code, cal        +-->[cmp_sa]--> cmp
                                                ^                             ^  |
 iref -->[lim_bias]--> bias of every block      |                     cmp_clk |  |
                                                |                             |  v
 en, rst_n, clk, load, code_in[6:0] ------->[sar_cal]---------------------------+---> done
                                             (pd, cal, code to the analog blocks)
```

The blocks are listed in the following table. Leaf cells are xschem schematics, and the levels
above them are hand-written SPICE.

| block | source | function |
|---|---|---|
| lim_bias | cells/lim_bias.sch | cascode current mirrors from iref (10 uA) for every block, and the common-mode level vcm; pd cuts every current |
| in_sw | cells/in_sw.sch | transmission gates that pass the source when cal is low and tie the chain's inputs to vcm when cal is high |
| lim_stage1, lim_stage | cells/lim_stage1.sch, cells/lim_stage.sch | PMOS differential pair with PMOS diode loads and an NMOS bleed, near 7.5 dB a stage |
| lim_chain | spice/lim_chain.spice | the six stages with their estimated wire loads (spice/wireload.spice) |
| trim_dac | cells/trim_dac.sch | 7-bit signed current-steering trim at the first stage's outputs: binary-weighted units steered between op1 and on1, and a half-unit rounding cell steered by cal |
| cmp_sa | cells/cmp_sa.sch | StrongARM comparator with PMOS inputs and a set-reset latch, read during calibration only |
| slicer | cells/slicer.sch | differential first stage and two inverters that drive dout to the rails |
| sar_cal | rtl/sar_cal.sv | the search logic in SystemVerilog, co-simulated with the transistors through ngspice's d_cosim and Icarus |
| siatrim | spice/siatrim.spice | the top cell; spice/sar_io.spice joins the logic to the analog blocks through kit standard cells |

### 1.2 Modes

The circuit has four modes, set by en, rst_n and load.

| mode | entered by | behaviour |
|---|---|---|
| off | en or rst_n low | search, done and code cleared at once without a clock; every bias current cut, dout low |
| calibrating | en rising with load low | inputs isolated and tied to vcm; 7 decisions MSB first, done after at most 16 cycles of the 2 MHz clock |
| restoring | en rising with load high | code_in taken as the code without a search; done after the bias settles |
| limiting | done high | cal low, code held, comparator clock stopped; a new rising en recalibrates |

The supply range is 1.08 to 1.32 V and the temperature range 0 to 85 C.

## 2. Results

Every figure below comes from one run of `make test` (the CI job: `signoff run
signoff/siatrim.toml`) on a clean clone of this landing, on the schematic with estimated wire
loads, since no layout has been drawn yet. A row over several corners gives its worst figure with
the corner (and the mismatch sample) where it occurs, and the margin to the limit. A row with
samples is run on that many fixed mismatch seeds (1 to N) at each of its corners.

| row | limit | worst figure | where | margin | status |
|---|---|---|---|---|---|
| gain | at least 40 dB | 42.36 dB | ff_85C_1v32 | 2.36 dB | met |
| bandwidth | at least 25 MHz | 28.40 MHz | ss_85C_1v08 | 3.40 MHz | met |
| headroom | at least 0 mV | 17.8 mV | ss_0C_1v08, stage-1 tail | 17.8 mV | met |
| trim_span | at least 10 mV | 13.35 mV | ff_0C_1v32 | 3.35 mV | met |
| trim_step | at most 0.25 mV | 0.341 mV | ff_85C_1v32 (0.278 mV at ss_85C_1v08) | -0.091 mV | missed, pending |
| residual_offset | -0.4 to 0.4 mV | 0.227 mV | ff_85C_1v32, sample 2 | 0.173 mV | met |
| cal_time | at most 10 us | 7.38 us | every corner and sample | 2.62 us | met |
| duty | 46 to 54 % | 48.61 % | ff_85C_1v32, sample 2 | 2.61 pp | met |
| function_tt | 100 % | 100 % | tt_27C_1v20, 6 samples | | met |
| function_all | 100 % | 100 % | all five corners, 6 samples | | met |
| power | at most 260 uW | 156.1 uW | tt_27C_1v20 | 103.9 uW | met |
| model_duty | at most 1.5 pp | | | | not built, pending |
| logic_bench | 0 failures | | | | not built, pending |
| logic_reset | 0 unknown bits | | | | not built, pending |
| flow_setup | at least 0 ns | | | | not built, pending |
| flow_hold | at least 0 ns | | | | not built, pending |
| flow_routing | 0 violations | | | | not built, pending |
| noise (stretch) | at most 30 nV/rtHz | 24.2 nV/rtHz | tt_27C_1v20 | 5.8 nV/rtHz | met |
| drift_85C (stretch) | -0.8 to 0.8 mV | -1.37 mV | tt_27C_1v20, sample 4 (code 90) | -0.57 mV | missed, listed |

The five corners are tt_27C_1v20, ss_0C_1v08, ss_85C_1v08, ff_0C_1v32 and ff_85C_1v32. The
stretch rows are printed and gate nothing. At the other corners than the worst, the trim step is
0.234 mV (tt), 0.220 mV (ss_0C_1v08) and 0.213 mV (ff_0C_1v32). The first-cut DAC's unit current
is 1.23 to 1.59 times ib/128, since it follows the units' drain voltage, and the step grows with
it; the segmented DAC with long units replaces it. The drift row shows that a large trim code does
not follow temperature (doc/notes/drift-trim-does-not-track-temperature.md).

The project adds rows of its own for the modes that the specification's rows leave out. Their
bounds are the project's, and they are held at typical.

| row | limit | figure | where | status |
|---|---|---|---|---|
| pulse_offset | -0.4 to 0.4 mV | 0.040 mV | tt_27C_1v20 | met |
| pulse_cal_time | at most 10 us | 7.33 us from the rising en after the pulse | tt_27C_1v20 | met |
| off_dout | at most 120 mV | 0.0001 mV | tt_27C_1v20 | met |
| off_current | at most 1000 nA | 52.6 nA | tt_27C_1v20 | met |
| restore_time | at most 2 us | 1.38 us | tt_27C_1v20 | met |
| restore_code | 0 codes | 0 (code 83 restored and held) | tt_27C_1v20 | met |

The planted chain fault (tests/faults/lim_stage-bleed-width.patch, the bleed devices of stages 2
to 6 drawn at the reference's width) is caught by the gain row. Rows not yet met and parts not
yet built are listed in signoff/pending, which CI prints.

Run times on this machine (8 cores) are the following. One whole-circuit transient of 18.2 us
(calibration, four tone periods, the offset ramp up and down) takes 42 to 48 s on one thread at
any corner. The drift bench takes about 2 min 20 s a sample (three such transients). The CI job
took 448 s and 478 s in two runs from a clean clone with an empty HOME, of which `signoff run`
took 441 s and 471 s; both gave the same figures.

## 3. Use

### 3.1 Requirements

The tools below must be on PATH. The environment variable PDK_ROOT must name the install of the
kit, the folder that holds ihp-sg13g2.

| tool | used for |
|---|---|
| make, bash, python3, git | build, scripts and unit tests |
| xschem | netlists of the leaf cells |
| iverilog (Icarus) | the search logic for co-simulation |
| ngspice 45 with OSDI and d_cosim | every simulation |
| signoff | sign-off of the specification's rows |

signoff is the sign-off tool that the project needs. It is installed on the machine and is not
part of the project. The script .ci/run installs what Debian provides of the rest and stops with
a message for a tool that it cannot install.

### 3.2 Main job

```
make run
```

The main job calibrates the circuit and limits a 2 MHz, 5 mV tone at typical (tt, 1.2 V, 27 C). It
prints the found code, the residual offset and the output duty cycle, and writes one PNG plot of
the waveform.

### 3.3 Tests

```
make test
```

The tests build every view from source, run the unit tests of the project's measurement code, and
then run `signoff run` on every configuration in signoff/ except the locked limits files. Only a
final line SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that fails is listed in
signoff/pending, which is printed at the end. The target fails on SIGNOFF FAIL or SIGNOFF ERROR,
and when no unit test runs.

Other targets are listed in the following table.

| target | action |
|---|---|
| make | netlists of the leaf cells and the compiled search logic, in build/ |
| make cells | the cell benches in benches/cells/ at typical, logs in build/cells/ (not part of CI) |
| make clean | removes build/ |
