* ==============================================================================================
* sar_io.spice  the search logic co-simulated, with its analog interface
* ==============================================================================================
* sar_cal runs in d_cosim through Icarus (build/rtl/sar_cal.vvp, found through $ROOT, which the
* including deck's runner replaces by the project root). The deck supplies .param vdd and the
* kit's standard cells.
*
* Icarus starts only in the first analysis of an ngspice session: a second transient, with or
* without reset, finds no ports and the logic stands still. Every figure that needs the found
* code therefore comes from the one transient that found it. At the operating point d_cosim
* drives every output low (pd = 0, calb = 0) until the logic's off state arrives 200 ps into
* the transient.

.subckt sar_io vdd vss clk rst_n en load code_in6 code_in5 code_in4 code_in3 code_in2 code_in1
+ code_in0 cmp code6 code5 code4 code3 code2 code1 code0 t6 t5 t4 t3 t2 t1 t0 cal calb cmp_clk
+ kick done pd

* ---- analog to digital -------------------------------------------------------------------
* One threshold at vdd/2: a gap between in_low and in_high would pass an edge through the
* unknown state, and 0 -> x -> 1 clocks a flop twice. The 10 ps delay stands for no gate; the
* logic's own input buffers come with the flow.
aclk  [clk]   [d_clk]   sar_io_a2d
arst  [rst_n] [d_rst_n] sar_io_a2d
aen   [en]    [d_en]    sar_io_a2d
acmp  [cmp]   [d_cmp]   sar_io_a2d
aload [load]  [d_load]  sar_io_a2d
acin  [code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0]
+     [d_cin6 d_cin5 d_cin4 d_cin3 d_cin2 d_cin1 d_cin0] sar_io_a2d
.model sar_io_a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ---- logic -------------------------------------------------------------------------------
* One input vector and one output vector, in the port order of sar_cal, MSB first. The 200 ps
* delay is about a kit flop's clock-to-output at typical.
alogic [d_clk d_rst_n d_en d_cmp d_load d_cin6 d_cin5 d_cin4 d_cin3 d_cin2 d_cin1 d_cin0]
+      [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1
+       d_t0 d_cal d_calb d_cmp_clk d_kick d_done d_pd] sar_io_logic
.model sar_io_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cal.vvp"]
+ delay=200p

* ---- digital to analog -------------------------------------------------------------------
* dac_bridge takes out_high as a number, hence {vdd}. Its 200 ps edges reach only the kit
* cells' inputs; the cells make the edges that the analog blocks see.
adac [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1
+     d_t0 d_cal d_calb d_cmp_clk d_kick d_done d_pd]
+    [a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_t6 a_t5 a_t4 a_t3 a_t2 a_t1
+     a_t0 a_cal a_calb a_cmp_clk a_kick a_done a_pd] sar_io_d2a
.model sar_io_d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=200p t_fall=200p

* ---- output cells ------------------------------------------------------------------------
xbc6   code6   a_code6   vdd vss sg13g2_buf_1   $ observation ports only
xbc5   code5   a_code5   vdd vss sg13g2_buf_1
xbc4   code4   a_code4   vdd vss sg13g2_buf_1
xbc3   code3   a_code3   vdd vss sg13g2_buf_1   $ DAC steering of 8 units and fewer
xbc2   code2   a_code2   vdd vss sg13g2_buf_1
xbc1   code1   a_code1   vdd vss sg13g2_buf_1
xbc0   code0   a_code0   vdd vss sg13g2_buf_1
xbt6   t6      a_t6      vdd vss sg13g2_buf_2   $ DAC steering of 16 units each
xbt5   t5      a_t5      vdd vss sg13g2_buf_2
xbt4   t4      a_t4      vdd vss sg13g2_buf_2
xbt3   t3      a_t3      vdd vss sg13g2_buf_2
xbt2   t2      a_t2      vdd vss sg13g2_buf_2
xbt1   t1      a_t1      vdd vss sg13g2_buf_2
xbt0   t0      a_t0      vdd vss sg13g2_buf_2
xbcal  cal     a_cal     vdd vss sg13g2_buf_2   $ four gates of in_sw and the rounding cell,
xbcalb calb    a_calb    vdd vss sg13g2_buf_2   $ wired across the block
xbclk  cmp_clk a_cmp_clk vdd vss sg13g2_buf_4   $ the StrongARM's tail and resets; its decision
*                                                 time counts from this edge
xbkick kick    a_kick    vdd vss sg13g2_buf_1   $ the DAC's start-up kick
xbdone done    a_done    vdd vss sg13g2_buf_1   $ a port to the receiver's logic
xbpd   pd      a_pd      vdd vss sg13g2_buf_2   $ every block's power-down gate
.ends sar_io
