* two stages as subcircuits, as xschem writes them
.subckt lim_chain vdd vss ip in op1 on1 op on ibp1 ibp2 ibn1 ibn2
x1 vdd vss ip in op1 on1 ibp1 ibn1 lim_stage1
x2 vdd vss op1 on1 op on ibp2 ibn2 lim_stage
cw_op1 op1 vss 6f
.ends
.subckt lim_stage1 vdd vss ip in op on ibp ibn
XMR ibp ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMT cs ibp vdd vdd sg13_lv_pmos w=32u l=1u ng=16
XM1 on ip cs cs sg13_lv_pmos w=24u l=0.3u
+ ng=8
XM2 op in cs cs sg13_lv_pmos w=24u l=0.3u ng=8
XM3A nb ip cs cs sg13_lv_pmos w=5u l=0.5u ng=1
XML1 vss vss on on sg13_lv_pmos w=16u l=0.5u ng=8
XMB1 on ibn vss vss sg13_lv_nmos w=3.8u l=2u ng=2
.ends
.subckt lim_stage vdd vss ip in op on ibp ibn
XMT cs ibp vdd vdd sg13_lv_pmos w=20u l=1u ng=10
XM1 on ip cs cs sg13_lv_pmos w=12u l=0.3u ng=4
XM2 op in cs cs sg13_lv_pmos w=12u l=0.3u ng=4
XML2 vss vss op op sg13_lv_pmos w=8u l=0.5u ng=4
.ends
