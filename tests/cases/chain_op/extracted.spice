* lim_chain, flat as an extraction writes it: numbered fingers, a dummy, a load
.subckt lim_chain vdd vss ip in op1 on1 op on ibp1 ibp2 ibn1 ibn2
X0 x1_cs ibp1 vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u
X1 on1 ip x1_cs x1_cs sg13_lv_pmos w=3u l=0.3u
X2 x1_cs ip on1 x1_cs sg13_lv_pmos w=3u l=0.3u
X3 op1 in x1_cs x1_cs sg13_lv_pmos w=3u l=0.3u
X4 x1_cs x1_cs x1_cs x1_cs sg13_lv_pmos w=3u l=0.3u
X5 vss vss on1 on1 sg13_lv_pmos w=2u l=0.5u
X6 on1 ibn1 vss vss sg13_lv_nmos w=1.9u l=2u
X7 op on1 x2_cs x2_cs sg13_lv_pmos w=3u l=0.3u
X8 x1_nb ip x1_cs x1_cs sg13_lv_pmos w=5u l=0.5u
C0 op1 on1 0.2f
.ends
