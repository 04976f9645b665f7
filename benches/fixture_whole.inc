* ==============================================================================================
* fixture_whole.inc  the top cell between its bench source, clock and loads
* ==============================================================================================
* Each deck that includes it defines .param tstop (the clock stops low there), the differential
* source voltage on node vid, en, load and code_in[6:0].

* ---- supplies ------------------------------------------------------------------------------
* The bench's own cells sit on vddb, and iref comes from vref, so that i(vdd) is the IP's own
* supply pin; a deck that counts the reference adds i(vref).
vdd  vdd  0 {vdd}
vss  vss  0 0
vref vref 0 {vdd}
vddb vddb 0 {vdd}

* ---- reference current ---------------------------------------------------------------------
iref vref iref dc 10u
rref vref iref 10meg

* ---- source, 1 kohm a side -----------------------------------------------------------------
* ecm stands for the filter's common-mode loop.
ecm  scm 0   vcm 0 1
esp  sp  scm vid 0 0.5
esn  sn  scm vid 0 -0.5
rsp  sp  inp 1k
rsn  sn  inn 1k

* ---- bench clock ---------------------------------------------------------------------------
* Rises at 0.1 us + k 0.5 us and falls 0.25 us later. It is held low from tstop, which must lie
* where clk is already low, so that no edge is cut short.
vckp  ckp  0 pulse({vdd} 0 0.1u 2n 2n 248n 500n)
vcks  cks  0 pwl(0 0 {tstop} 0 {tstop + 2n} {vdd})
bckin ckin 0 v = max(v(ckp), v(cks))
xck   clk  ckin vddb 0 sg13g2_inv_1

xrst rst_n vddb 0 sg13g2_tiehi

* ---- the IP --------------------------------------------------------------------------------
xtop vdd vss inp inn iref en rst_n clk load code_in6 code_in5 code_in4 code_in3 code_in2
+ code_in1 code_in0 dout done code6 code5 code4 code3 code2 code1 code0 cmp op on op1 on1 vcm
+ rssi siatrim

* ---- ADC input on rssi ----------------------------------------------------------------------
cadc rssi 0 1p
radc rssi 0 1meg

* ---- demodulator input ---------------------------------------------------------------------
xdl  dinv dout vddb 0 sg13g2_inv_1
cdl  dinv 0 10f
