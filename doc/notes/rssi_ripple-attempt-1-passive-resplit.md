# rssi_ripple, attempt 1: the passive load re-split

Reason: a search over two- and three-section ladders of the same transresistance, played with
the recorded copy current at tt, found this split the best.

Change (scratch rssi_load): RL 488 kohm, 0.6 pF at rsum, 200 kohm into the ADC's 1 pF, nothing
beside the ADC.

Runs: a scratch transient of the chain at tt_27C_1v20, ss_85C_1v08 and ff_85C_1v32.

Result: ripple 1.25, 0.91 and 0.78 dB against 0.5 dB (12 to 16 % less than the committed load),
settling up to 0.91 dB at ss_85C_1v08. Not kept. The table is in section 2.1 of the note on the rssi's ripple and range attempts (doc/notes/rssi-ripple-and-range-attempts.md).
