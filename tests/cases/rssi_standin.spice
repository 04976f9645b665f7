* ==============================================================================================
* rssi_standin.spice  stand-in rssi leaves and chain for the rssi bench
* ==============================================================================================
* Transistor and kit-passive stand-ins with the rssi cells' ports, so that the rssi bench runs
* before the received-signal strength's own cells exist. Sizes are rough; no figure of the IP is
* taken from them. Needs lim_stage1, lim_stage and the kit's models beside it.

* ---- detector: two offset pairs, their small sides folded to out --------------------------------
.subckt rssi_det vdd vss ip in ibp out
* tails: 0.6 of the stage's 8u reference diode, about 1.5 uA each
xta sa ibp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1
xtb sb ibp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1
* pairs 1:4 in weak inversion
xa1 x  ip sa sa sg13_lv_pmos w=2u l=0.5u ng=1
xa2 vss in sa sa sg13_lv_pmos w=8u l=0.5u ng=4
xb1 x  in sb sb sg13_lv_pmos w=2u l=0.5u ng=1
xb2 vss ip sb sb sg13_lv_pmos w=8u l=0.5u ng=4
* fold: NMOS then PMOS mirror into out
xn1 x x vss vss sg13_lv_nmos w=2u l=1u ng=1
xn2 y x vss vss sg13_lv_nmos w=2u l=1u ng=1
xp1 y y vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xp2 out y vdd vdd sg13_lv_pmos w=4u l=1u ng=1
.ends

* ---- attenuated detector: the same with pairs in strong inversion -------------------------------
.subckt rssi_det_att vdd vss ip in ibp out
xta sa ibp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1
xtb sb ibp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1
* pairs 1:4, long and narrow for a wider law
xa1 x  ip sa sa sg13_lv_pmos w=0.5u l=1u ng=1
xa2 vss in sa sa sg13_lv_pmos w=2u l=1u ng=2
xb1 x  in sb sb sg13_lv_pmos w=0.5u l=1u ng=1
xb2 vss ip sb sb sg13_lv_pmos w=2u l=1u ng=2
xn1 x x vss vss sg13_lv_nmos w=2u l=1u ng=1
xn2 y x vss vss sg13_lv_nmos w=2u l=1u ng=1
xp1 y y vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xp2 out y vdd vdd sg13_lv_pmos w=4u l=1u ng=1
.ends

* ---- summing load: 60 kohm, then 10 kohm and 3 pF, 80 kohm and 1 pF ------------------------------
.subckt rssi_load vss rsum rssi
xr0 rsum vss vss rppd w=0.5e-6 l=11e-6 m=1 b=9
xr1 rsum n1 vss rppd w=0.5e-6 l=19e-6 m=1 b=0
xc1 n1 vss cap_cmim w=44.7e-6 l=44.7e-6 m=1
xr2 n1 rssi vss rppd w=0.5e-6 l=15e-6 m=1 b=9
xc2 rssi vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
.ends

* ---- chain with the detectors summed on rsum -----------------------------------------------------
.subckt lim_chain vdd vss ip in op1 on1 op on ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 rsum
x1 vdd vss ip  in  op1 on1 ibp1 lim_stage1
x2 vdd vss op1 on1 o2p o2n ibp2 lim_stage
x3 vdd vss o2p o2n o3p o3n ibp3 lim_stage
x4 vdd vss o3p o3n o4p o4n ibp4 lim_stage
x5 vdd vss o4p o4n o5p o5n ibp5 lim_stage
x6 vdd vss o5p o5n op  on  ibp6 lim_stage
xd0 vdd vss ip  in  ibp2 rsum rssi_det
xa0 vdd vss ip  in  ibp2 rsum rssi_det_att
xd1 vdd vss op1 on1 ibp2 rsum rssi_det
xd2 vdd vss o2p o2n ibp2 rsum rssi_det
xd3 vdd vss o3p o3n ibp3 rsum rssi_det
xd4 vdd vss o4p o4n ibp4 rsum rssi_det
xd5 vdd vss o5p o5n ibp5 rsum rssi_det
xd6 vdd vss op  on  ibp6 rsum rssi_det
cw_ip  ip  vss 3f
cw_in  in  vss 3f
cw_op1 op1 vss 6f
cw_on1 on1 vss 6f
cw_o2p o2p vss 3f
cw_o2n o2n vss 3f
cw_o3p o3p vss 3f
cw_o3n o3n vss 3f
cw_o4p o4p vss 3f
cw_o4n o4n vss 3f
cw_o5p o5p vss 3f
cw_o5n o5n vss 3f
cw_op  op  vss 3f
cw_on  on  vss 3f
.ends
