# logic bench: a missing rounding cell leaves the found code unchanged

Seen: in a scratch copy of the real-number model whose rounding cell was held at its
calibration position after cal fell, the logic bench's rounding cases (offsets 0.4 and 0.6 step
past codes 0, 5, 40, 63, 86, 121 and 126) still found the nearest code in every case. Only the
residual check failed, in 13 of the 27 cases: every offset 0.4 step past a code left 0.9 step
(-0.171 mV against a half step of 0.095 mV at the typical step), and the majority cases that
ended on the lower code left a whole step. Offsets 0.6 step past a code left 0.1 step and passed.

Cause: the search itself always truncates. The rounding cell sits half a step low while cal is
high, so the truncated search lands on the nearest code, and it moves up by half a step when cal
falls. Without the move the code is the same, but the trim stays half a step off, so the residual
lies anywhere in one step, as finding R3 of the Design review of the Siatrim plan describes.

Fix: every case that searches also reads the residual input-referred offset after done, from
stage 1's outputs with the input at rest divided by the stage gain, and requires it within half
a step. The found code alone shows only that the threshold sits where the rounding cell puts it.
