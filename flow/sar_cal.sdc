# ==============================================================================================
# sar_cal.sdc  timing constraints of the search logic
# ==============================================================================================
current_design sar_cal

# ---- clock -----------------------------------------------------------------------------------
# Synthesis reads the period from this line by a text match: keep it literal.
set clk_period 500.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---- derates ---------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers and loads -----------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# ---- comparator ------------------------------------------------------------------------------
# cmp is launched by the falling edge that starts a decision and taken by the search flops on the
# next rising edge. The comparator's latch holds q until the next falling edge. Of that half
# cycle, 200 ns go to the comparator's decision (slow inputs near its threshold included) and
# what is left to the logic.
set_input_delay -clock clk -clock_fall -max 200.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0   [get_ports cmp]

# ---- enable, reset and stored code -----------------------------------------------------------
# en and rst_n clear the flops without a clock and the synchroniser takes en's release. load and
# code_in are steady two cycles before the start edge. Each keeps a bound on its wire and no hold
# check.
set quiet_inputs [get_ports {en rst_n load code_in[*]}]
set_input_delay 0.0 -clock clk $quiet_inputs
set_max_delay 20.0 -ignore_clock_latency -from $quiet_inputs
set_false_path -hold -from $quiet_inputs

# ---- outputs ---------------------------------------------------------------------------------
# The trim DAC, the filter and the comparator settle in the half cycle after each edge, so the
# logic's share is 20 ns from the edge that launches an output, either edge for cmp_clk. The
# output delay of 0 keeps a hold check at each output.
set_output_delay 0.0 -clock clk [all_outputs]
set_max_delay 20.0 -to [all_outputs]
