# trim_dac: unit currents follow their drain voltage (mirror gain 1.25, step and DNL missed)

Seen: the trim bench (benches/trim.sp, schematic, no mismatch) gives a DAC mirror gain, unit
current over ib/128, of 1.25 at tt_27C_1v20 and 1.59 at ff_85C_1v32, against 1.00 +- 2 % in
the architecture. The largest input-referred step is 0.234 mV at tt and misses the 0.25 mV
limit at ss_85C_1v08 (0.278 mV) and ff_85C_1v32 (0.341 mV). The step at the MSB (code 63 to
64) is short: -0.23 LSB of DNL at tt, -0.53 LSB at ss_85C_1v08, and -1.00 LSB at ss_0C_1v08,
where codes 63 and 64 give the same centring input.

Cause: the units are 1.9u/2u fingers at Vgs = 0.137 V, about 90 mV below Vth, so they run
at gm/ID near 31 (deep weak inversion) and not at the intended 10-15. There the drain current
rises steeply with Vds through DIBL. The reference MREF is a diode at Vds = Vgs = 0.137 V, while
every unit sits at about 0.37 V (the first stage's output common mode less its switch drop):
the units carry 25 % more than the reference at tt. The effect grows when hot. Every switch
is the same 0.5u/0.13u device whatever its element's current, so the MSB element (64 units,
1.6 uA) loses more drain voltage in its switch than the LSBs (7 mV more at tt) and so carries
fewer units' worth of current: the short MSB step, shortest at the slow corners.

Fix (made in the segmented trim_dac): every steering switch is a cascode whose gate sits at the
reference cascode's gate, so every unit drain sits at the reference's drain; the units are long
(0.3u/30u, gm/ID near 12-15) and each switch is sized with its element's current. The trim bench
prints mirror gains of 0.99 to 1.00 at the five corners (schematic chain, before the first stage
was enlarged), and trim_step is met at every corner.
