# rssi_ripple, attempt 3: an NMOS follower between the sections

Reason: a follower isolates the second section from RL, so that the two poles no longer share one
time constant.

Change (scratch rssi_load, five variants): an sg13_lv_nmos 4u/1u follower on rsum, biased by 0.3
to 1 Mohm of rppd, then 100 to 150 kohm into 0.5 to 2.6 pF beside the ADC.

Runs: the same scratch transient at tt_27C_1v20, ss_85C_1v08 and ff_85C_1v32.

Result: the ripple and the settling at ss_85C_1v08 trade against each other. The best gave 0.52
dB of ripple at tt with 0.89 dB of settling at ss_85C_1v08, or 0.45 dB with 1.14 dB. No variant
meets both at every corner, and rssi at the bottom sits only 0.02 V above 0.1 vdd. Not kept. The
tables are in section 2.3 of the note on the rssi's ripple and range attempts (doc/notes/rssi-ripple-and-range-attempts.md).
