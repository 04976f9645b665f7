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
