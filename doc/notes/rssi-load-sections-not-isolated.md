# rssi_load: the two sections shared one slow pole

Seen: rssi_load with RL 462 kohm, R1 36 kohm and 0.94 pF, R2 84 kohm and 3 pF beside the ADC's
1 pF (each section's RC near 0.34 us at tt). A 20 dB step of a 2 MHz tone between 1 and 10 mV
(chain, detectors and load, scratch transient at tt and ss_85C_1v08) left rssi 5.2 to 6.2 dB
from its final value 2 us after the step, against 1 dB.

Cause: rsum is a current output, so the ladder's source resistance is RL itself, and the second
section's 4 pF charged through RL, R1 and R2 (about 0.44 Mohm): one pole near 1.75 us. The
sections are isolated only when R2 is much larger than RL, and the ADC's 1 Mohm limits R2 to
about 0.15 Mohm before it divides rssi too far from rsum, whose headroom at 1.08 V is the
limit at the top of the range.

Fix: C1 0.6 pF at rsum through R1 10 kohm and R2 130 kohm into the ADC's own 1 pF, with no MIM
beside it: a dominant pole of 0.54 us at tt (0.59 us at wcs) and a second one near 0.05 us.
After a 20 dB step the error at 2 us is 0.63 to 0.65 dB at tt and 0.87 to 0.90 dB at
ss_85C_1v08 (same scratch transient). The price is ripple: the 2 MHz line is attenuated 7.8
times at tt instead of 27, and the ripple at a 0.3 mV tone is 10 mV peak to peak (0.97 dB) on a
centred chain with 0.15 mV of offset and 15.6 mV (1.5 dB) at code 64 with 0.15 mV, against 0.5
dB. The ripple is mostly at 2 MHz, the input's offset rectified by the even law. A passive ladder
driven by a current into 1 pF, which settles within 1 dB in 2 us, reaches at most about 8 times
at 2 MHz at tt (a search over RL, R1, C1, R2 and C2 at ±10 % of R and C). Meeting both needs the
sections isolated by an active stage, lower impedances at more current, or a wider ripple
bound; this is open.
