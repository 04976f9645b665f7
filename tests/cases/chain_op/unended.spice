* a netlist cut short inside lim_chain
.subckt lim_chain vdd vss ip in op1 on1 op on
X0 x1_cs ibp1 vdd vdd sg13_lv_pmos w=2u l=1u
