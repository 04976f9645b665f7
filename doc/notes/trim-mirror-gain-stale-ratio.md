# trim, trim_mc: mirror gain printed against the reference's old finger count

Seen: the release candidate's CI run of the second release printed mirror_gain = 0.248 in the
trim bench at every corner, where the unit current (31.25 nA) over ib (10.2 uA) and its 324
reference fingers gives 0.99.

Cause: the trim DAC's reference grew from 81 to 324 unit fingers on four times the current, and
both trim benches still divided ib by 81. No row reads the figure, so CI passed.

Fix: both benches divide by 324 (`signoff sim signoff/siatrim.toml trim` at tt_27C_1v20,
ss_85C_1v08 and ff_0C_1v32: 0.992 to 0.993).
