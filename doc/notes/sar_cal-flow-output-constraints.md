# sar_cal flow: outputs bounded by a max delay alone count as unconstrained

Seen: the first SDC bounded every output by `set_max_delay 20` from its launching edge, with no
output delay. The timing session at each view then warned `There are 20 output ports missing
set_output_delay`, and the flow bench now stops on any such warning. Output delays taken from the
rising edge alone would not serve either, because cmp_clk is launched by both edges and the path
from the falling-edge flop would be timed against the next rising edge.

Cause: OpenSTA's check_setup counts an output port as unconstrained without an output delay,
although a max delay times the path.

Fix: `set_output_delay 0.0 -clock clk` on every output beside the max delay. The max delay still
sets the setup bound from the launching edge, either edge, and the output delay adds a hold
check at each output.
