* sar_io: the search logic sar_cal (rtl/sar_cal.sv, compiled to build/rtl/sar_cal.vvp) in
* ngspice's d_cosim (Icarus Verilog through ivlng), with its analog interface.
*
* Inputs: one adc_bridge each, threshold at vdd/2.
* Logic: one d_cosim with ONE input vector and ONE output vector, in the port order of
*   module sar_cal (clk rst_n en cmp load code_in[6:0] -> code[6:0] cal calb cmp_clk done pd);
*   a vector port maps MSB first.
* Outputs: one dac_bridge each (0 .. vdd, 200 ps edges), then a kit standard cell on vdd/vss
*   so that the analog blocks see real edges, drive and supply current.
*
* Needs from the including deck: .param vdd (the supply, e.g. 1.2), the kit's standard-cell
* SPICE (sg13g2_stdcell.spice) and MOS models, and $ROOT replaced by the project root.
* d_cosim restarts at every analysis: use transient only; the found code lives in that transient.
* Icarus (ivlng) runs in the FIRST analysis of an ngspice session only: a second tran, with or
* without reset, finds 0 ports ("mismatched XSPICE/co-simulator input counts: 12/0") and the
* logic stays still. One transient per session (docs/notes/sar_io-icarus-one-analysis.md).
* At the operating point d_cosim drives every output 0 (pd = 0, calb = 0) until the logic's
* off state arrives 200 ps into the transient.

.subckt sar_io vdd vss clk rst_n en load code_in6 code_in5 code_in4 code_in3 code_in2 code_in1
+ code_in0 cmp code6 code5 code4 code3 code2 code1 code0 cal calb cmp_clk done pd

* ---- analog to digital ----------------------------------------------------------------
* in_low = in_high = vdd/2: a single threshold. A gap between them would give the UNKNOWN
* state while an edge crosses it; reaching the logic as x, 0->x and x->1 would each be a
* posedge (double clocking). Not tried: avoided by design.
* 10 ps delay: the bridge stands for no real gate (the logic's own input buffers are in the flow).
aclk   [clk]      [d_clk]    sar_io_a2d
arst   [rst_n]    [d_rst_n]  sar_io_a2d
aen    [en]       [d_en]     sar_io_a2d
acmp   [cmp]      [d_cmp]    sar_io_a2d
aload  [load]     [d_load]   sar_io_a2d
acin   [code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0]
+      [d_cin6 d_cin5 d_cin4 d_cin3 d_cin2 d_cin1 d_cin0] sar_io_a2d
.model sar_io_a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ---- the logic ---------------------------------------------------------------------------
* delay 200 ps: about a kit flop's clock-to-output at typical, in place of the 1 ns default.
alogic [d_clk d_rst_n d_en d_cmp d_load d_cin6 d_cin5 d_cin4 d_cin3 d_cin2 d_cin1 d_cin0]
+      [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cal d_calb d_cmp_clk
+       d_done d_pd] sar_io_logic
.model sar_io_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cal.vvp"]
+ delay=200p

* ---- digital to analog -------------------------------------------------------------------
* out_high {vdd}: dac_bridge takes a number. 200 ps edges into the kit cell's input only;
* the kit cell makes the edge the analog sees.
adac [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cal d_calb d_cmp_clk
+     d_done d_pd]
+    [a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_cal a_calb a_cmp_clk
+     a_done a_pd] sar_io_d2a
.model sar_io_d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=200p t_fall=200p

* ---- kit output cells (X A VDD VSS) ---------------------------------------------------
* code6, code5: gates of the trim DAC's steering pair for bits of 64 and 32 fingers (the
* largest loads, a few hundred fF): buf_4 keeps their edges near 1 ns.
xbc6 code6 a_code6 vdd vss sg13g2_buf_4
xbc5 code5 a_code5 vdd vss sg13g2_buf_4
* code4 (16 fingers): buf_2.
xbc4 code4 a_code4 vdd vss sg13g2_buf_2
* code3..code0 (8 to 1 fingers): buf_1 is enough.
xbc3 code3 a_code3 vdd vss sg13g2_buf_1
xbc2 code2 a_code2 vdd vss sg13g2_buf_1
xbc1 code1 a_code1 vdd vss sg13g2_buf_1
xbc0 code0 a_code0 vdd vss sg13g2_buf_1
* cal, calb: four transmission gates of in_sw and the trim DAC's rounding cell each, with
* wire across the block: buf_2.
xbcal  cal  a_cal  vdd vss sg13g2_buf_2
xbcalb calb a_calb vdd vss sg13g2_buf_2
* cmp_clk: the StrongARM's tail and reset devices; its decision time counts from this edge:
* buf_4.
xbclk cmp_clk a_cmp_clk vdd vss sg13g2_buf_4
* done: a port to the receiver's logic: buf_1.
xbdone done a_done vdd vss sg13g2_buf_1
* pd: every block's power-down gate (bias, stages, slicer), spread across the IP: buf_2.
xbpd pd a_pd vdd vss sg13g2_buf_2
.ends sar_io
