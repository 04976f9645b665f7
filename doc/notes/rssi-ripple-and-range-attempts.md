# rssi: ripple at the bottom of the range and the range's lower end

Seen: rssi on the schematic (the detectors, rssi_mirror and rssi_load of cb0a372), scratch
transient of the chain, bias, DAC at code 64, comparator, slicer and the ADC's 1 pF and 1 Mohm,
with a 0.15 mV DC input and a 2 MHz tone of 0.28 mV peak for 5 us, then 1 mV, 10 mV and 1 mV for 4
us each. Ripple is taken over 4 to 5 us, the slope between the 1 mV and 10 mV levels, and the
settling error as the one-period mean 2 us after each 20 dB step against the level's final mean.
The table below gives the load as committed.

| corner      | ripple at 0.28 mV | settling up, down | slope     | rssi at 0.28 mV |
|-------------|-------------------|-------------------|-----------|-----------------|
| tt_27C_1v20 | 15.2 mV, 1.46 dB  | 0.58, 0.60 dB     | 10.43 mV/dB | 0.220 V       |
| ss_85C_1v08 | 11.2 mV, 1.08 dB  | 0.79, 0.82 dB     | 10.33 mV/dB | 0.209 V       |
| ff_85C_1v32 | 9.3 mV, 0.89 dB   | 0.42, 0.43 dB     | 10.46 mV/dB | 0.225 V       |

A stepped sweep at tt (0.2 to 410 mV peak in 3 dB steps, 2 us each, same chain) gave 45.2 dB within
1 dB of a fitted line, from 0.57 to 102 mV, against 50 dB.

## 1. Cause of the ripple

The copy at rsum at 0.28 mV carries 0.36 uA peak to peak on 0.75 uA at tt (0.32 on 0.67 uA at
ss_85C_1v08), mostly at 2 MHz: the 0.15 mV offset and the tone multiply in the detectors' even law.
A 0.5 dB ripple at 10.4 mV/dB needs the load's transimpedance at 2 MHz about 29 times below its DC
value of 289 kohm, while a 20 dB step must settle within 1 dB in 2 us. The load is fed by a
current, so RL is the ladder's source resistance, and the ADC's 1 Mohm keeps the series resistance
after rsum below about 0.2 Mohm (rsum has no headroom left for a larger division). The two sections
therefore share their poles.

The bound for any buffer between the sections was taken from the recorded copy current at tt,
played through ideal first-order poles of equal time constant (a scratch filter of the recorded
waveform, not a circuit). The following table gives it.

| isolated poles | time constant | ripple  | settling |
|----------------|---------------|---------|----------|
| 2              | 0.32 us       | 0.66 dB | 0.31 dB  |
| 2              | 0.36 us       | 0.53 dB | 0.55 dB  |
| 2              | 0.40 us       | 0.43 dB | 0.85 dB  |
| 3              | 0.24 us       | 0.35 dB | 0.25 dB  |
| 3              | 0.28 us       | 0.23 dB | 0.60 dB  |

Two isolated poles meet 0.5 dB only with the settling margin that ss_85C_1v08 takes (0.2 to 0.6 dB
above tt in every run here). Three isolated poles meet both with margin.

## 2. Attempts on the load

Each attempt is a scratch netlist of rssi_load in the same transient. Power is the supply current
of the whole chain bench during the 0.28 mV tone at tt, against 210.69 uA with the committed load.

### 2.1 Passive, re-split (RL 488 kohm, 0.6 pF at rsum, 200 kohm into the ADC)

Reason: a search over two- and three-section ladders of the committed transimpedance, played with
the recorded copy current at tt (RL, C at rsum, R1, C1, R2, C2, each on a grid), found no better
split than this one, 1.31 dB at 0.61 dB settling. The capacitor sits on rsum itself, and R2 is
raised to the ADC's division limit. Sizes: RL rppd 0.5u x 62.5u b=14, C0 cap_cmim 20u x 20u, R2
rppd 0.5u x 55u b=6, nothing beside the ADC's 1 pF.

| corner      | ripple  | settling up, down | slope       |
|-------------|---------|-------------------|-------------|
| tt_27C_1v20 | 1.25 dB | 0.65, 0.68 dB     | 10.23 mV/dB |
| ss_85C_1v08 | 0.91 dB | 0.88, 0.91 dB     | 10.09 mV/dB |
| ff_85C_1v32 | 0.78 dB | 0.49, 0.50 dB     | 10.29 mV/dB |

Result: 12 to 16 % less ripple, and the settling at ss_85C_1v08 0.09 dB nearer its bound. Power
unchanged.

### 2.2 Lower impedance, three times the current

Reason: with RL smaller than R2 the sections separate. The copy was raised three times in a scratch
rssi_mirror (MN2 as three 2u/2u fingers, a copy near 1.0), and the load scaled down: RL rppd 0.5u x
41u b=5 (128 kohm), C0 cap_cmim 36.5u x 36.5u (2 pF) at rsum, R2 rppd 0.5u x 55u b=6 (200 kohm), C2
cap_cmim 18.3u x 18.3u (0.5 pF) beside the ADC.

| corner      | ripple  | settling up, down | slope      |
|-------------|---------|-------------------|------------|
| tt_27C_1v20 | 1.04 dB | 0.43, 0.44 dB     | 9.79 mV/dB |
| ss_85C_1v08 | 0.69 dB | 0.71, 0.73 dB     | 9.77 mV/dB |
| ff_85C_1v32 | 0.72 dB | 0.25, 0.26 dB     | 9.74 mV/dB |

Result: the supply current rose by 2.8 uA at tt (3.4 uW, the rssi near 31.5 uW against 30 uW), and
the ripple is still twice the bound. The same search with the recorded current scaled gave 0.57 dB
at ten times the copy and 0.48 dB (0.65 dB settling, tt) at thirty times, with RL near 11 kohm and
33 pF at rsum. A passive load would need a copy ratio near 10 instead of 0.345, tens of microamps,
so this path is closed by power.

### 2.3 NMOS follower between the sections

Reason: a follower isolates the second section from RL. The ports become `vdd vss rsum rssi`. A
PMOS follower was ruled out first by a DC run of a 4u/1u device with 1 Mohm rppd to vdd beside the
ADC: with its gate at 0.22 V and 0.85 V (rsum at the bottom and top of the range) its source sat at
0.54 and 0.61 V (tt), 0.49 and 0.52 V (ss_85C_1v08), so the top of the range is lost at 1.08 V. The
NMOS follower (4u/1u, 1 Mohm to vss) gave 0.070 and 0.564 V (tt), 0.080 and 0.561 V (ss_85C_1v08),
0.138 and 0.637 V (ff_85C_1v32): its level shift is small in weak inversion but it puts the bottom
near 0.1 vdd. Five NMOS variants were run, each with RL as committed and the follower XMF
sg13_lv_nmos 4u/1u (drain vdd, gate rsum) biased by rppd RB to vss, then R2 into C2 beside the ADC.

| variant | C0 at rsum          | RB              | R2              | C2 beside the ADC   |
|---------|---------------------|-----------------|-----------------|---------------------|
| a       | 22.8u x 22.8u, 0.78 pF | 0.5u x 96u b=19, 1 Mohm | 0.5u x 48u b=3, 100 kohm | 41.6u x 41.6u, 2.6 pF |
| b       | 20.8u x 20.8u, 0.65 pF | 0.5u x 96u b=5, 300 kohm | 0.5u x 48u b=5, 150 kohm | 25.8u x 25.8u, 1.0 pF |
| c       | 22.4u x 22.4u, 0.75 pF | as b            | as b            | 29.4u x 29.4u, 1.3 pF |
| d       | 19u x 19u, 0.54 pF  | as b            | 0.5u x 48u b=3, 100 kohm, to 2 pF (36.5u x 36.5u), then 0.5u x 48u b=1, 50 kohm | 18.3u x 18.3u, 0.5 pF |
| e       | 21.6u x 21.6u, 0.70 pF | as b          | as b            | 27.6u x 27.6u, 1.15 pF |

The following table gives their runs.

| variant | corner      | ripple  | settling up, down | slope       | rssi at 0.28 mV |
|---------|-------------|---------|-------------------|-------------|-----------------|
| a       | tt_27C_1v20 | 0.30 dB | 0.84, 1.56 dB     | 12.15 mV/dB | 0.149 V         |
| a       | ss_85C_1v08 | 0.18 dB | 1.59, 2.60 dB     | 11.99 mV/dB | 0.153 V         |
| a       | ff_85C_1v32 | 0.24 dB | 0.45, 0.83 dB     | 11.91 mV/dB | 0.215 V         |
| b       | tt_27C_1v20 | 0.59 dB | 0.24, 0.30 dB     | 11.42 mV/dB | 0.125 V         |
| b       | ss_85C_1v08 | 0.37 dB | 0.55, 0.67 dB     | 11.21 mV/dB | 0.127 V         |
| b       | ff_85C_1v32 | 0.46 dB | 0.10, 0.12 dB     | 11.19 mV/dB | 0.184 V         |
| c       | tt_27C_1v20 | 0.45 dB | 0.48, 0.57 dB     | 11.42 mV/dB | 0.125 V         |
| c       | ss_85C_1v08 | 0.28 dB | 0.98, 1.14 dB     | 11.20 mV/dB | 0.126 V         |
| c       | ff_85C_1v32 | 0.36 dB | 0.22, 0.26 dB     | 11.19 mV/dB | 0.184 V         |
| d       | tt_27C_1v20 | 0.44 dB | 0.43, 0.61 dB     | 11.41 mV/dB | 0.125 V         |
| d       | ss_85C_1v08 | 0.26 dB | 0.91, 1.23 dB     | 11.20 mV/dB | 0.127 V         |
| e       | tt_27C_1v20 | 0.52 dB | 0.35, 0.42 dB     | 11.42 mV/dB | 0.125 V         |
| e       | ss_85C_1v08 | 0.32 dB | 0.75, 0.89 dB     | 11.20 mV/dB | 0.127 V         |

Result: with 1 Mohm of bias (a) the follower's output resistance in weak inversion (near 120 kohm
at 0.3 uA, an estimate from n kT/q over the current) joins R2, and a falling step is slewed by the
bias alone, so the settling fails. With 300 kohm (b, c) the settling recovers, and the ripple and
the ss_85C_1v08 settling trade against each other: 0.59 dB with 0.67 dB, or 0.45 dB with 1.14 dB. A
third section after the follower (d) lands with c, since the ss_85C_1v08 settling, not the number
of poles, sets the time constants. Variant e, between b and c, gave 0.52 dB at tt with 0.89 dB at
ss_85C_1v08, so the follower's trade crosses 0.5 dB near 0.95 dB of settling, with no margin on
either. No variant meets both at every corner. The supply current rose by 0.6 uA at tt (near 0.7
uW). rssi at the bottom sits 0.02 V above 0.1 vdd at 1.08 V, and ss_0C_1v08, where the shift is
largest, was not run. The slope is 7 to 9 % higher than in the passive load, probably because the
follower's gain is lower at the 1 mV level, where its current is least.

## 3. Cause of the range's lower end

The sweep at tt shows the 3 dB steps below 0.57 mV shrinking to 4 to 8 mV (4.3, 4.3 and 8.2 mV from
0.2 to 0.57 mV, then 27 mV a step above): the last detector is in the square-law part of its law
there. Were the chain linear, stage 6's output would be 0.57 mV times the chain's 47.8 dB
(chain_ac, tt), about 140 mV, against the law's sine midpoint of 206 mV and its 10 % point of 76
mV. The law, computed from I = It [1/(1+K exp(v/VT)) + 1/(1+K exp(-v/VT))] with VT 50.5 mV over a
sine, moves little with K, as the following table shows.

| K | idle current | swing   | 10 % point | sine midpoint | 10-90 % span |
|---|--------------|---------|------------|---------------|--------------|
| 3 | 0.50 It      | 0.50 It | 55 mV      | 162 mV        | 22.3 dB      |
| 5 | 0.33 It      | 0.67 It | 63 mV      | 179 mV        | 21.9 dB      |
| 9 | 0.20 It      | 0.80 It | 76 mV      | 206 mV        | 21.4 dB      |

Two laws were run in the same sweep at tt with rssi_det and rssi_det_att changed in scratch
netlists only, and chain_ac's deck run plain at tt with them (schematic, wire loads as in
lim_chain). The following table gives the results.

| detector                                  | range, within 1 dB         | slope      | rssi at 0.2 mV | ripple at 0.28 mV | chain bandwidth |
|-------------------------------------------|----------------------------|------------|----------------|-------------------|-----------------|
| committed: K = 9, units 0.3u/0.13u        | 45.2 dB, 0.57 to 102 mV    | 10.32 mV/dB | 0.215 V       | 15.3 mV           | 38.08 MHz       |
| K = 5: big devices 1.5u/0.13u, ng=5       | 45.2 dB, 0.57 to 102 mV    | 8.78 mV/dB | 0.310 V        | 13.1 mV           | 38.25 MHz       |
| longer unit: 0.3u/0.5u, big 2.7u/0.5u ng=9 | 45.2 dB, 0.57 to 102 mV   | 9.89 mV/dB | 0.237 V        | 14.2 mV           | 37.27 MHz       |

Neither moved the lower end by a 3 dB step. K = 5 lowers the midpoint by 1.2 dB but costs 15 % of
the slope (below 9 mV/dB) and raises the idle level by 0.1 V, which the window at 1.08 V can't
give. The longer unit costs 0.8 MHz of bandwidth at tt for no range. The lower end is set by the
signal at the last detector, so it moves only with more gain ahead of a detector (a detector after
a further gain stage of its own). The top end is the cheaper side: above 102 mV the slope falls to
7 mV/dB because the attenuated input detector (0.4 of the input) is the last one. A third input
detector about 7.5 dB less sensitive again (near 0.16 of the input) would carry the line past 180
mV, which with the lower end at 0.57 mV makes 50 dB. That belongs to the detectors in the chain's
layout and was not run here.

## 4. Result

Not fixed. No load on the committed detectors and mirror met 0.5 dB of ripple with the settling at
ss_85C_1v08 inside the rssi's 30 uW, so rssi_load is unchanged. The nearest is the NMOS follower
(2.3, variants b to e), which misses by 0.02 dB of ripple at tt (e) or reaches the ripple only with
1.14 dB of settling at ss_85C_1v08 (c) and leaves rssi at the bottom only 0.02 V above 0.1 vdd. Meeting both
needs three isolated poles, so two buffers, or a follower whose bias tracks the level. None of the
figures above comes from signoff, and none from an extracted layout.

## 5. Cause of the range at the hot corners

Seen: the rssi bench on commit c9ad0f2 (chain and detectors extracted, load on the schematic),
`signoff sim signoff/siatrim.toml rssi --corner NAME` at tt_27C_1v20, ss_85C_1v08 and ff_85C_1v32.
Each corner's floor (0.332, 0.373 and 0.369 mV) falls between the staircase's 0.300 and 0.424 mV
levels, so every range is counted from 0.424 mV. The table below gives the mean rssi of each
level, in mV.

| level (mV peak) | 0.30 | 0.42 | 0.60 | 0.85 | 1.19 | 53.3 | 75.4 | 106 | 150 | 212 | 300 |
|-----------------|------|------|------|------|------|------|------|-----|-----|-----|-----|
| tt_27C_1v20     | 200.2 | 214.0 | 234.6 | 261.2 | 293.6 | 642.5 | 666.5 | 684.0 | 702.1 | 722.6 | 743.7 |
| ss_85C_1v08     | 186.2 | 200.7 | 217.2 | 243.2 | 271.0 | 615.1 | 644.3 | 663.1 | 680.2 | 699.0 | 718.5 |
| ff_85C_1v32     | 211.0 | 220.2 | 236.4 | 260.1 | 285.6 | 630.0 | 660.7 | 682.2 | 701.5 | 722.3 | 745.4 |

Between 1 and 50 mV a 3 dB step moves rssi by 25 to 38 mV, 31 mV on average. The fit breaks at
both ends, as the following table shows (the longest run from a level within 1 dB of its own
line, found with the bench's rssi_range on the printed means).

| corner      | from 0.42 mV                     | 0.42 to 0.60 mV step | from 0.60 mV              | steps above 106 mV |
|-------------|----------------------------------|----------------------|---------------------------|--------------------|
| tt_27C_1v20 | 30 dB, 0.42 mV off 1.01 dB at 18.9 mV | 20.6 mV         | 42 dB, 106 mV off 1.26 dB | 17.6 to 21.0 mV    |
| ss_85C_1v08 | 18 dB, 0.42 mV off 1.04 dB at 4.75 mV | 16.5 mV         | 45 dB, 150 mV off 1.73 dB | 17.1 to 19.4 mV    |
| ff_85C_1v32 | 18 dB, 0.42 mV off 1.16 dB at 4.75 mV | 16.1 mV         | 45 dB, 150 mV off 1.40 dB | 19.3 to 23.0 mV    |

The 18 dB at the hot corners is therefore set by one level, the first one counted. At 0.42 mV the
last detector sits at the foot of its law (at ss_85C_1v08 stage 6 carries near 105 mV peak on 37
mV of DC, against the law's 10 % point of 1.5 VT, 82 mV), and the step to 0.60 mV is half the
average. That level stands 1.0 to 1.2 dB above any line through the levels above it, so the run
stops as soon as a few more levels pin the line. The foot's input level, 1.5 VT over the chain's
gain, is 0.28 mV at tt_27C_1v20, 0.33 mV at ss_85C_1v08 and 0.42 mV at ff_85C_1v32 (VT of 50, 54
and 60 mV, gain of 48.7, 47.9 and 46.6 dB). At the hot corners it moves up by 1.5 to 3.7 dB while
the first counted level stays at 0.42 mV, so at tt the level holds to 13.4 mV and at the hot
corners only to 3.4 mV. Neither the floor's estimate nor the DC input changes this: counted from
0.60 mV the range is 42 to 45 dB at all three corners.

The top end breaks next, at 106 to 150 mV, where a 3 dB step gives 17 to 23 mV. The detectors'
shares were found by removing one at a time in a quasi-static copy of the bench at ss_85C_1v08
(DC sweeps of the extracted chain's input about its centre in the rssi fixture, rssi averaged
over a sine of each level on the 0.15 mV DC input; it follows the transient within 4 mV up to 38
mV and within 11 mV above). The table below gives the rssi that each one carries, in mV.

| level (mV peak)       | 0.42 | 13.4 | 37.8 | 53.3 | 75.4 | 106  | 150  | 212  | 300  |
|-----------------------|------|------|------|------|------|------|------|------|------|
| stage 1's detector    | 17.9 | 16.7 | 30.1 | 52.6 | 65.4 | 72.8 | 77.1 | 78.8 | 78.3 |
| input detector (xdi)  | 17.9 | 15.4 | 16.0 | 17.1 | 19.6 | 24.6 | 33.0 | 44.6 | 54.7 |
| 0.4 input detector (xda) | 17.9 | 15.2 | 14.7 | 14.6 | 14.8 | 15.5 | 16.9 | 19.3 | 23.4 |

Stage 1's detector is centred near 50 mV of input and full by 106 mV. The input detector's law is
centred near 220 mV (4.07 VT at K = 9), about 13 dB above it rather than the 8 dB of section 3's
estimate, because stage 1 carries its detector to the middle of the law before it limits. Between
them one detector rises alone, and the slope falls to about two thirds. The 0.4 detector is
centred near 530 mV and adds under 6 mV of rise below 300 mV, so the top of the range needs a
detector between stage 1's and the input's, not one beyond the 0.4 detector.

## 6. Attempt 3: a third attenuated input detector

Reason: section 3 put the top end on the input detectors, and a third one about 7.5 dB below the
0.4 detector was to carry the line past 180 mV.

Sizes, in a scratch copy of each corner's extracted netlist: rssi_det_att2 as rssi_det_att, with
the divider of 5, 2 and 5 straight 46u bars of rppd 0.5u wide (RA1 and RA2 230u, about 118 kohm,
RB 92u, about 47 kohm), 0.167 of the input (15.6 dB); pairs of 0.3u/0.13u and 2.7u/0.13u ng=9 (K =
9) and tails of one 4u/1u finger on ibp2, as the other input detectors; 2.5 fF of tap wire on ip
and on in. It adds 2.5 uA to the supply, an estimate of 3.2 uW at 1.2 V with its share of the
mirror, which takes the rssi from 28.1 uW to near 31.3 uW, over its 30 uW.

The following table gives the runs: the rssi bench (benches/rssi.py run on the scratch netlist,
the corner's own header) where it completed, the quasi-static copy of section 5 elsewhere.

| corner      | run                     | range  | top      | slope      | ripple  | settling | output      |
|-------------|-------------------------|--------|----------|------------|---------|----------|-------------|
| ss_85C_1v08 | bench, transient        | 18 dB  | 3.37 mV  | 9.18 mV/dB | 0.94 dB | 0.96 dB  | 20.2 to 35.2 % |
| ss_85C_1v08 | quasi-static            | 18 dB  | 3.37 mV  | 9.04 mV/dB |         |          |             |
| tt_27C_1v20 | bench, transient        | stopped at 52.8 us, time step too small on node iref (twice, same point) | | | | | |
| tt_27C_1v20 | quasi-static            | 30 dB  | 13.4 mV  | 9.95 mV/dB |         |          |             |
| ff_85C_1v32 | quasi-static            | 18 dB  | 3.37 mV  | 8.80 mV/dB |         |          |             |

Result: no gain. The detector adds a pedestal of 17.6 mV at the floor, falling to 12.4 mV at 300
mV as the summing mirror compresses, and every step of the staircase is unchanged within 1 mV. At
0.167 of the input its law is centred near 1.3 V of input at 85 C (4.07 VT / 0.167), and at 300 mV
it has not reached its 10 % point. It also leaves the bottom level, which sets the hot corners'
range, where it was. It was not made part of the design, and its model parameters (ATT2_*) were
not added.

### 6.1 Changes that do raise the range

Section 5 points at two changes: a detector centred between stage 1's and the input's for the top,
and a stronger last detector for the foot at 0.42 mV. A sine-averaged model of the detector law
(the bench's fitted It, K and VT) on the stage outputs recorded in the quasi-static runs, mapped
through the load's DC curve from the block runs, followed the quasi-static rssi within 2 mV a
step. It was searched over the last detector's tail (1 to 1.375 times It), a second unattenuated
input detector (0.75 to 1.5 times It, K = 5 or 9), stage 5's detector's tail, and whether the 0.4
detector stays. Its best set kept every level from 0.42 to 150 mV within 0.99 dB of the line at
the three corners, with no margin. Two sets were run on the transistors:

- Variant A: the 0.4 detector and its divider removed (2.5 uA saved), a second rssi_det on ip and
  in with tails on ibp2 (2.5 uA), and the last detector's tails 5u/1u instead of 4u/1u (1.25 It,
  0.6 uA more). The rssi's power rises by about 0.7 uW, to near 28.9 uW (an estimate from the
  tails).
- Variant B, the search's best: as A, with the last detector's tails 5.5u/1u (1.375 It) and the
  second input detector's tails 6u/1u (1.5 It), near 30.6 uW (an estimate from the tails), over
  the 30 uW.

The following table gives their runs.

| variant | corner      | run              | range  | top      | slope       | ripple  | settling | output         |
|---------|-------------|------------------|--------|----------|-------------|---------|----------|----------------|
| A       | ss_85C_1v08 | bench, transient | 48 dB  | 106 mV   | 10.34 mV/dB | 1.02 dB | 0.86 dB  | 19.4 to 64.1 % |
| A       | ss_85C_1v08 | quasi-static     | 48 dB  | 106 mV   | 10.17 mV/dB |         |          |                |
| A       | tt_27C_1v20 | bench, transient | stopped at 76.8 us, time step too small on node iref | | | | | |
| A       | tt_27C_1v20 | quasi-static     | 57 dB  | 300 mV   | 10.14 mV/dB |         |          |                |
| A       | ff_85C_1v32 | bench, transient | 57 dB  | 300 mV   | 10.27 mV/dB | 0.83 dB | 0.47 dB  | 17.3 to 60.5 % |
| A       | ff_85C_1v32 | quasi-static     | 57 dB  | 300 mV   | 10.23 mV/dB |         |          |                |
| B       | ss_85C_1v08 | quasi-static     | 48 dB  | 106 mV   | 10.23 mV/dB |         |          |                |
| B       | tt_27C_1v20 | quasi-static     | 57 dB  | 300 mV   | 10.30 mV/dB |         |          |                |
| B       | ff_85C_1v32 | quasi-static     | 57 dB  | 300 mV   | 10.42 mV/dB |         |          |                |

Both raise the hot corners from 18 dB to 48 dB or more. The second unattenuated detector fills the
top (steps of 22 to 25 mV above 106 mV at ss_85C_1v08, against 17 to 19), and the stronger last
detector lifts the step from 0.42 to 0.60 mV from 16.5 to 19.5 mV. At ss_85C_1v08 the 150 mV level
misses the line by 1.02 dB (A, transient), so both stop 3 dB short of 51 dB, and B's larger
currents gain nothing there. The ripple between 1 and 50 mV (steps of 25 to 38 mV, near 0.5 dB
either side of the line) takes half of the 1 dB by itself, so 50 dB with margin at every corner
also needs that ripple reduced. The rssi bench at tt_27C_1v20 stopped on both scratch netlists
with a time step too small on node iref (52.8 us with the third attenuated detector, 76.8 us with
A), the failure that stops the committed design at ss_0C_1v08. ss_0C_1v08 and ff_0C_1v32 were not
run. One quasi-static sweep (B at ss_85C_1v08) started at -340 mV found a solution with rssi near
1 mV below -40 mV, so the B figures come from sweeps run outwards from the centre.

Two more quasi-static runs at ss_85C_1v08 changed A alone: with the 0.4 detector kept, and with a
second input detector of K = 5 (1.5u/0.13u ng=5). Both gave 48 dB again. In all four runs at that
corner the levels from 53 to 150 mV stand +0.6 to +0.7, +0.2 to +0.3, -0.5 to -0.6 and -1.1 to -1.2 dB off the
line fitted from 0.42 to 150 mV, so the top still needs a detector centred near 100 mV of input.
An input detector can't be centred there with this law, since even K = 2 puts the middle at 3.0
VT, near 160 mV at 85 C.

Neither variant was built. Each changes the last detector's leaf, the detectors in stage 1's and
stage 6's columns of layout/lim_chain.tcl (the divider goes), the model's input and last detectors,
and the rssi bench's block runs, and neither reaches 50 dB at ss_85C_1v08.
