# cmp_sa: the filter alone leaves the decisions above 50 uV rms at 85 C

Seen: with the calibration filter in (200 kohm a side, 0.5 pF across, tau 166-259 ns over the
corners) and equalised until each code is set, the decision noise estimated by
`make decision-noise` (benches/decision_noise.sp, from .noise on the schematic, 1 kHz to 1 GHz,
first-cut stages with the segmented DAC) was 45.3 uV rms at ss_0C_1v08 and 48.4 at ff_0C_1v32,
but 50.5 at tt_27C_1v20, 56.8 at ss_85C_1v08 and 59.2 at ff_85C_1v32, against 50 uV at every
decision.

Cause: two parts, neither of them the filter's. The chain's flicker noise, 479 nV/rtHz
input-referred at 1 kHz and 52 nV/rtHz at 100 kHz at tt, gives 31-38 uV rms between 1 kHz and
100 kHz, and a window passes it whole. The white part (23-27 nV/rtHz) is bounded by the window
itself: a filter released 250 ns before the decision has a noise bandwidth of at least
1/(2 x 250 ns) = 2 MHz, however slow its pole, so 33-38 uV remain. The chosen tau (T/tau near
1-1.5) is within 5 % of that bound and keeps 62-78 % of the signal.

Fix: in the first stage, not in cmp_sa. A .noise breakdown by device at ff_85C_1v32 (scratch
run, schematic) put the stage-1 pair first (about half the density at 10 kHz and 2 MHz), then
stage 2's pair (about a fifth, through stage 1's gain of 2.4) and the stage-1 loads. Three
attempts, each measured with the decision_noise bench at ff_85C_1v32, the worst corner:

| attempt | first stage | window (uV rms) | where |
|---|---|---|---|
| 1 | filter alone, 20 uA, pair 24u/0.3u | 59.2 | extracted chain |
| 2 | pair 40u/0.5u (same W/L, 2.8 times the area) | 51.1 | schematic, no wire loads |
| 3 | 30 uA, every device 1.5 times (pair 60u/0.5u, loads 24u/0.5u, tail 48u) | 44.9 | extracted chain |

The third is kept: gm1 rises by 1.5 for the white part and the pair's area by 4.2 for the
flicker, at 12 uW more. The trim DAC's unit follows gm1 (reference 81 unit fingers, Iu near
31 nA), so the trim step keeps 0.17-0.22 mV. `make decision-noise` gives 31.2-44.9 uV rms over
the five corners (doc/decision_noise.md); the bandwidth of the extracted chain is 25.4 MHz at
ss_0C_1v08, its least.
