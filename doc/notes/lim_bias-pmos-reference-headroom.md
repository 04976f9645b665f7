# lim_bias: PMOS reference sink out of saturation at ss 0 C 1.08 V

Cause: the first cut used PMOS mirror units of 4u/2u (W/L = 2) at 2.5 uA and a 0.15 V level shift
in rhigh. At ss 0 C 1.08 V the PMOS reference diode's Vsg grew so large that its cascode gate cp
(vdd - Vsg - I R) sat at 0.31 V, and the NMOS cascode sinking the 5 uA reference (MNCR) had 74 mV
across it against a 119 mV saturation voltage. In rhigh the level shift also moved by about
+-25 % over process and -2300 ppm/K, so no single value held both ss 0 C (headroom) and ff 85 C
(the mirror devices' own Vds).

Fix: PMOS mirror units of 8u/2u (W/L = 4) lower Vsg by about 60 mV at ss 0 C; the level shifts
moved to rppd (+-10 %, +170 ppm/K), 30u/0.5u for the 10 uA NMOS input and 64u/0.5u for the 5 uA
PMOS reference; NMOS cascode units 4u/0.5u. MNCR now keeps 110 mV above its saturation voltage at
ss 0 C 1.08 V, and every output stays within 0.9 % over 1.08-1.32 V at all five corners
(benches/cells/lim_bias_tb.sp).
