# rssi_ripple, attempt 2: three times the copy into a lower load

Reason: with RL smaller than the second section's resistor, the two sections separate.

Change (scratch rssi_mirror and rssi_load): the copy raised three times (a copy near 1.0), RL 128
kohm with 2 pF at rsum, 200 kohm and 0.5 pF beside the ADC.

Runs: the same scratch transient at tt_27C_1v20, ss_85C_1v08 and ff_85C_1v32.

Result: ripple 1.04, 0.69 and 0.72 dB against 0.5 dB, and the rssi near 31.5 uW against its 30 uW.
A passive load would need a copy near ten times today's, tens of microamps. Not kept. The table
is in section 2.2 of the note on the rssi's ripple and range attempts (doc/notes/rssi-ripple-and-range-attempts.md).
