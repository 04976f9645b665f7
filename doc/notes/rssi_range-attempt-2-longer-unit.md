# rssi_range, attempt 2: a longer detector unit

Reason: the unit's size moves the detector's law, and a longer unit was the second of two laws
tried on the range's lower end.

Change (scratch netlists of rssi_det and rssi_det_att only): units 0.3u/0.5u and big devices
2.7u/0.5u, ng=9, in place of 0.3u/0.13u.

Run: the same stepped sweep at tt_27C_1v20 on the schematic, and chain_ac's deck at tt.

Result: 45.2 dB within 1 dB of the line, from 0.57 to 102 mV, with the slope at 9.89 mV/dB. The
chain's bandwidth fell by 0.8 MHz to 37.27 MHz at tt for no range. Not kept. The full table is in
section 3 of the note on the rssi's ripple and range attempts (doc/notes/rssi-ripple-and-range-attempts.md).
