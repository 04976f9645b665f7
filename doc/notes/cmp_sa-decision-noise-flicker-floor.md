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

Fix: not in cmp_sa. The flicker part needs more gate area in the chain's first stage (pair and
loads), and the white part a longer window (the decision later than 250 ns after the code) or
more first-stage gm. The estimate is rerun by `make decision-noise` after either change; the
project's row decision_noise holds it at every corner.
