# trim_dac: the kick loop is bounded by the reference's own drain charge

Seen: with the follower MKF run on a mirror of ib (MKD from vg through MKG, about eight times ib,
MKF eight times MRC's width), MREF's drain r ends the kick within 20-35 mV of vg at every corner,
where the crude sink left it 150-270 mV below (scratch transients of lim_bias, the chain and the
DAC, pd and kick driven through kit inverters, schematic). MREF stays in saturation, and with the
kick held on the full scale settles within 2-3 units of its diode value. The restore still misses
its quarter unit at done, 0.5 us after the kick: whole_restore prints 8.8 units at tt_27C_1v20,
16.3 at ss_0C_1v08, 17.8 at ss_85C_1v08, 8.1 at ff_0C_1v32 and 1.3 at ff_85C_1v32. The kick bench
(iref stepped 5 % with the kick held on) overshoots by 4.8 units on an 8.9-unit step at tt, 2.8 to
7.0 units at ss_0C_1v08, ss_85C_1v08 and ff_85C_1v32, and stays in a limit cycle at ff_0C_1v32.

Cause: the loop senses MREF's drain, and MREF's drain charge follows its gate. At tt MREF has
gm = 31 uS and cdg = 1.79 pF (operating point of the 81-finger device at vg = 0.30 V), so every
volt a microsecond on vg pushes 1.8 uA into r, against ib = 2.5 uA. In the loop this is a
right-half-plane zero at gm / cdg = 17.5 Mrad/s, which bounds the loop's crossover near
6 Mrad/s, a time constant near 170 ns. While vg slews, r is lifted above vc (up to 3.5 V in the
scratch runs), MRC turns off and the loop loses its sense until vg has overshot. A 1 pF
capacitor on vc (CKC) keeps the loop from a limit cycle at four corners (it enters one with 0.5 pF
or none, and at ff_0C_1v32 with 1 pF), but no value tried settles within the kick's cycle: 2 pF is too slow to reach vg in 0.5 us with the
bias starting at the same edge (ib needs about 100 ns), and 1 pF rings. Switching MKD's gate off
vg after the kick (MKG, MKH) removed a release step of about 4 units, MKD's gate charge.

Fix: not found within this change. The sequence is built (a restore runs the kick's cycle and one
settle cycle, done 1.875 us after en in the bench, at most 2 us at the worst phase of en), the
follower is tied to ib, and the rows restore_settle and kick_overshoot stand open. A kick that
does not sense through MREF's drain while vg slews (a slew-limited charge to near the level, then
the loop) is the next thing to try.
