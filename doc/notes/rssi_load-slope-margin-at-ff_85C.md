# rssi_load: no slope margin at ff_85C_1v32

Seen: with the 470 kohm summing resistor, the rssi bench at ff_85C_1v32 (Gear at 1e-3, 5 ns
largest step) gave a slope of 9.00 mV/dB against the row's lower bound of 9 mV/dB. An earlier run
of the same load had given 8.95 mV/dB there.

Cause: the slope is the detectors' current step times the load's transresistance, and at the
fast, hot corner the detectors' slope voltage is largest and the copy ratio of rssi_mirror
smallest. The load had been sized for about 10 mV/dB at tt, below the 12 mV/dB the window allows.

Fix: RL rose from 61u to 67.5u of rppd (about 520 kohm), which raises the transresistance by about
7 % (RL in parallel with the sections and the ADC's 1 Mohm). C1 fell from 20u x 20u to 19u x 19u
(0.54 pF) to keep the dominant pole near its former time constant. Runs R3 and R4 of the README
(`signoff sim`, extracted chain) gave 9.66 to 11.24 mV/dB and settling 0.47 to 0.91 dB at the five
corners; the settling at ss_85C_1v08 moved from 0.85 to 0.91 dB against its 1 dB bound, and the
output's top rose to 62.3 % of vdd at ss_0C_1v08.
