* ==============================================================================================
* siatrim.spice  top cell of the self-calibrating limiting amplifier
* ==============================================================================================
* The including deck supplies .param vdd, the kit's device models and standard cells, and the
* leaf netlists. code_in[6:0] and code[6:0] are written code_in6 .. code_in0, MSB first.
.include lim_chain.spice
.include sar_io.spice

.subckt siatrim vdd vss inp inn iref en rst_n clk load code_in6 code_in5 code_in4 code_in3
+ code_in2 code_in1 code_in0 dout done code6 code5 code4 code3 code2 code1 code0 cmp op on op1 on1 vcm
+ rssi

* ---- bias --------------------------------------------------------------------------------
xbias vdd vss iref pd ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibdac ibsl vcm
+ lim_bias

* ---- input switches and the six stages ---------------------------------------------------
xsw vdd vss inp inn vcm cal calb ip in in_sw
xchain vdd vss ip in op1 on1 op on ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 rsum
+ lim_chain

* ---- received-signal strength -----------------------------------------------------------
* The chain sources its detectors' current at rsum; the load sums it and filters it to rssi.
xrl vss rsum rssi rssi_load

* ---- trim DAC on stage 1's outputs -------------------------------------------------------
* Seven equal elements on the thermometer lines of code[6:4], binary elements on code[3:0].
xdac vdd vss op1 on1 t6 t5 t4 t3 t2 t1 t0 code3 code2 code1 code0 cal kick ibdac trim_dac

* ---- comparator and slicer on stage 6's outputs ------------------------------------------
xcmp vdd vss op on cmp_clk cal cmp cmp_sa
xsl  vdd vss op on ibsl pd dout slicer

* ---- search logic ------------------------------------------------------------------------
xsar vdd vss clk rst_n en load code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0
+ cmp code6 code5 code4 code3 code2 code1 code0 t6 t5 t4 t3 t2 t1 t0 cal calb cmp_clk kick done pd
+ sar_io

* ---- wires between the blocks ------------------------------------------------------------
.include wireload_core.spice
.ends siatrim
