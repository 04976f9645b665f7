# trim_dac: the kick loop is bounded by the reference's own drain charge

Seen: with the follower MKF run on a mirror of ib (MKD from vg through MKG, about eight times ib,
MKF eight times MRC's width), MREF's drain r ends the kick within 20-35 mV of vg at every corner,
where the crude sink left it 150-270 mV below (scratch transients of lim_bias, the chain and the
DAC, pd and kick driven through kit inverters, schematic). MREF stays in saturation, and with the
kick held on settles within 2-3 units of its diode value. The restore still misses its quarter
unit at done, 0.5 us after the kick: whole_restore prints 8.8 units at tt_27C_1v20, 16.3 at
ss_0C_1v08, 17.8 at ss_85C_1v08, 8.1 at ff_0C_1v32 and 1.3 at ff_85C_1v32. The kick bench (iref
stepped 5 % with the kick held on) overshoots by 4.8 units on an 8.9-unit step at tt, 2.8 to 7.0
units at ss_0C_1v08, ss_85C_1v08 and ff_85C_1v32, and stays in a limit cycle at ff_0C_1v32.

Cause: the loop senses MREF's drain, and MREF's drain charge follows its gate. At tt MREF has
gm = 31 uS and cdg = 1.79 pF (operating point of the 81-finger device at vg = 0.30 V), so every
volt a microsecond on vg pushes 1.8 uA into r, against ib = 2.5 uA. In the loop this is a
right-half-plane zero at gm / cdg = 17.5 Mrad/s, which bounds the loop's crossover near
6 Mrad/s. While vg slews, r is lifted above vc (up to 4 V in the scratch runs), MRC turns off
and the loop loses its sense until vg has overshot. No loop capacitor on vc settles within the
kick's cycle.

Fix: the kick senses nothing but vg. The reference diode stays closed through the kick (MSD is
gone, MREF's drain is vg), and the kick adds a copy of ib four times over to vg (MKF under MKC,
their gates on vc) while MKD takes a copy of MREF's current near four times over. vg then
charges as a reference diode five times as strong, a single node that can't ring. The reference
runs 324 unit fingers on 10 uA (ibdac from four units in lim_bias), so Iu stays at 31 nA while
vg's time constant after the kick falls from 0.39 us to 0.16-0.20 us. pd and the kick start at
the first synchroniser flop, so the kick's cycle ends 1 us before a restore's done.

## 1. Attempts

Each attempt below was a scratch transient (plain ngspice, schematic netlists, lim_bias, the
chain and the DAC at code 83, pd and kick through kit inverters, the kick from 0.1 to 0.6 us).
The first figure is the full scale's distance from its final value as the kick is released, the
second at 1.6 us, where a restore's done falls, both in units, worst of the five corners.

| attempt | at the release | at done | what it showed |
|---|---|---|---|
| first release's kick (MKD a crude sink), 243 fingers | -69 to +1.7 | 1.64 (ff_85C_1v32) | vg overshoots its level by 75-90 mV with MREF in triode, MKD drains it slowly |
| the same, 324 fingers | -63 to -25 | 1.04 (ff_85C_1v32) | as above |
| follower sensing r without loop capacitor, 243 fingers | -101 to +41 | 2.05 (ss_85C_1v08) | a limit cycle at every corner, r pumped above vdd |
| the same, 324 fingers | -85 to +44 | 0.26 (ff_85C_1v32) | a limit cycle, so the state at the release is a matter of phase |
| the same with 1 pF or 2 pF on vc, 324 fingers | -114 to +402 | 2.08, 0.94 | too slow to settle within the kick's cycle |
| five-fold diode, one MKF of 0.13u | -1 to +79 | 0.43 (ff_85C_1v32) | first order, no ringing, but MKF's copy of ib follows its drain (vdd - vg): 4.4 ib at ss_0C_1v08, 7.7 ib at ff_0C_1v32 |
| the same, MKF under MKC | -37 to -7 | 2.06 (ff_85C_1v32) | the copy holds 2.9-3.9 ib, but a slow tail: MKF's gate on vc draws charge while its floating channel drains after the release (MRC carries 10.07 uA at 1.1 us, 10.27 uA later) |
| the same, gate switched to vss after the kick through an NMOS | -92 to +11 | 0.68 (ss_85C_1v08) | an NMOS does not pass vc at the slow corners |
| the same through a CMOS pass, MKD 63u | -35 to +11 | 0.22 (ss_85C_1v08) | met, 0.03 from the bound |
| the same, MKD 56u (built) | -31 to +20 | 0.18 (ss_85C_1v08) | met, the kick's level centred over the corners |

## 2. Built

The figures below are from the signoff runs named, on the schematic.

| bench | tt_27C_1v20 | ss_0C_1v08 | ss_85C_1v08 | ff_0C_1v32 | ff_85C_1v32 |
|---|---|---|---|---|---|
| whole_restore, full scale at done (units) | 0.020 | 0.042 | 0.145 | 0.024 | 0.135 |
| whole_restore, en to done (us) | 1.875 | 1.875 | 1.875 | 1.875 | 1.875 |
| kick_step, overshoot (units) | -0.0005 | -0.0023 | -0.0026 | -0.0001 | -0.0002 |
| kick_step, release step (units) | -5.6 | -14.7 | -13.7 | +12.6 | +19.3 |
| kick_step, 1 us after the release (units) | -0.015 | -0.024 | -0.084 | +0.020 | +0.114 |

With en just after a clock edge, done rises 2.0 us after en less the time by which en follows the
edge, plus one flop's clock-to-output delay (logic bench, case "restore, en just after an edge":
1.9999 us).
