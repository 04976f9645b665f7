# model_trim: a centre computed across two analyses was lost

Seen: the first cut of the model bench's trim deck computed each end code's centring input as
`let centre_low = vdp_low - vn_low`, where vn_low came from the coarse sweep and vdp_low from
the fine sweep after it. ngspice 45 printed `Error: RHS "vdp_low - vn_low" invalid`, the step
was never printed, and the bench stopped with "ngspice failed in trim".

Cause: a vector made by `let` or `meas` belongs to the plot of the analysis that was current
then. Each `dc` opens a new plot, and the earlier plot's vectors are no longer in scope.

Fix: each figure that must outlive its analysis is carried as a control variable
(`set vn_low = "$&vn"`) and used in later expressions in parentheses, since a negative value
expanded after a minus sign would read as `- -x`. The deck then printed lsb_mv = 0.18672 mV at
tt_27C_1v20, the trim bench's own mean step to the last digit.
