# Decision noise table with known rows for the model records' tests

| corner | gain (dB) | tau (ns) | signal gain | no filter (uV rms) | filter settled (uV rms) | window (uV rms) | of which 1-100 kHz (uV rms) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v20 | 46.7 | 207 | 0.70 | 115 | 31.8 | 36.6 | 22.7 |
| ss_0C_1v08 | 58.3 | 259 | 0.62 | 92 | 26.2 | many | 19.5 |
