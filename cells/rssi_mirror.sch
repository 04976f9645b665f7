v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 80 0 0 {name=p_in lab=in}
C {opin.sym} -400 120 0 0 {name=p_out lab=out}
T {rssi_mirror: takes the detectors' summed current at in and sources a copy of about a third of it at out, into the summing load.} -400 -300 0 0 0.25 0.25 {}
T {The NMOS diode holds the detectors' drains near 0.3 V, so that their pairs stay saturated whatever the load's voltage, which the stage outputs' common mode (0.29 V at ff 85 C) would not allow.} -400 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 w=8u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {diode: four 2u/2u fingers, wide for a low Vgs at the detectors' 2 to 10 uA; long for matching} -60 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {one finger of MN1: a quarter by area, 0.31 to 0.38 of the current over the corners, since its drain sits 0.5 V above the diode's in weak inversion} 340 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 w=4u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -120 0 1 {name=l11 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -150 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {diode: two 2u/2u fingers; L = 2u so that MP2 copies it over the output's 0.1 to 0.9 V} -60 -100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP2 w=4u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -150 0 0 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 -120 0 1 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -150 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {output: matched to MP1; saturated up to about vdd - 0.15 V} 340 -100 0 0 0.16 0.16 {}
