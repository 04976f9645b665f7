# rssi_range, attempt 1: detector ratio K = 5

Reason: a smaller ratio centres each detector's law lower on its input, which should move the
range's lower end down.

Change (scratch netlists of rssi_det and rssi_det_att only): the big devices 1.5u/0.13u, ng=5, in
place of K = 9.

Run: a stepped sweep at tt_27C_1v20 on the schematic, 0.2 to 410 mV peak in 3 dB steps.

Result: 45.2 dB within 1 dB of the line, from 0.57 to 102 mV, the same as the committed detectors.
The slope fell by 15 % to 8.78 mV/dB, below the 9 mV/dB bound, and the idle level rose by 0.1 V.
Not kept. The full table is in section 3 of the note on the rssi's ripple and range attempts (doc/notes/rssi-ripple-and-range-attempts.md).
