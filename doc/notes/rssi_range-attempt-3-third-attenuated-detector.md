# rssi_range, attempt 3: a third attenuated input detector

Reason: the top end was thought to rest on the input detectors, and a third one at 0.167 of the
input was to carry the line past 180 mV.

Change (scratch copy of each corner's extracted netlist): rssi_det_att2 behind an rppd divider of
0.167, pairs and tails as rssi_det_att, tails on ibp2, 2.5 fF of tap wire on ip and in. About 3.2
uW more, near 31.3 uW for the rssi, over its 30 uW.

Runs: the rssi bench at ss_85C_1v08 (18 dB, 9.18 mV/dB, ripple 0.94 dB) and a quasi-static copy
at tt_27C_1v20 (30 dB) and ff_85C_1v32 (18 dB).

Result: no gain. At 0.167 of the input its law is centred near 1.3 V of input, so it adds a
pedestal of 12 to 18 mV and leaves every 3 dB step within 1 mV. The hot corners' range is set by
the lowest level, 0.42 mV, at the foot of the last detector's law. Not kept. The full tables, the
cause at the hot corners and the variants that reach 48 dB are in sections 5 and 6 of the note on the rssi's ripple and range attempts (doc/notes/rssi-ripple-and-range-attempts.md).
