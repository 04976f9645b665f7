v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 80 0 0 {name=p_ip lab=ip}
C {ipin.sym} -400 120 0 0 {name=p_in lab=in}
C {iopin.sym} -400 160 0 0 {name=p_ibp lab=ibp}
C {opin.sym} -400 200 0 0 {name=p_out lab=out}
T {rssi_det_att: the rssi detector of rssi_det behind a differential rppd divider of 3, 4 and 3 units (ip, tp, tn, in), 0.4 of the input (7.96 dB) on the pairs' gates, for the top of the range.} -400 -300 0 0 0.25 0.25 {}
T {The divider draws no common-mode current, and its ratio holds over process and temperature. Pairs and tails as in rssi_det.} -400 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MTA w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l2 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 -120 0 1 {name=l3 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 -150 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail: one finger of the 4u/1u reference of stages 2 to 6, so It = 1.25 uA on ibp2 to ibp6; L = 1u as the reference} -60 -100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MTB w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -150 0 0 {name=l6 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 420 -120 0 1 {name=l7 sig_type=std_logic lab=sb}
C {lab_pin.sym} 420 -150 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {tail: matched to MTA} 340 -100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M1S w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=sa}
T {small: least gate area that keeps the law, since every tap loads a stage output; weak inversion at It} -60 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M1B w=2.7u l=0.13u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 sig_type=std_logic lab=sa}
C {lab_pin.sym} 380 100 0 0 {name=l14 sig_type=std_logic lab=tn}
C {lab_pin.sym} 420 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l16 sig_type=std_logic lab=sa}
T {big: nine fingers of the small device, same L, K = 9; its current is dumped to vss} 340 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=M2S w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l17 sig_type=std_logic lab=sb}
C {lab_pin.sym} 780 100 0 0 {name=l18 sig_type=std_logic lab=tn}
C {lab_pin.sym} 820 130 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 100 0 1 {name=l20 sig_type=std_logic lab=sb}
T {small: matched to M1S, the other polarity} 740 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M2B w=2.7u l=0.13u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l21 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1180 100 0 0 {name=l22 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1220 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l24 sig_type=std_logic lab=sb}
T {big: matched to M1B} 1140 150 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RA1 w=0.5e-6 l=138e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l25 sig_type=std_logic lab=ip}
C {lab_pin.sym} 0 430 0 0 {name=l26 sig_type=std_logic lab=tp}
T {138u straight (b = 0), about 71 kohm, drawn as three 46u bars in series; b = 0 drops the kit's bend correction, 1 % of the length, alike in all three; ten units in all keep the input's load under 1 % of the 1 kohm sources} 60 360 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RB w=0.5e-6 l=184e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l27 sig_type=std_logic lab=tp}
C {lab_pin.sym} 400 430 0 0 {name=l28 sig_type=std_logic lab=tn}
T {four units of RA1's 46u, straight: tp - tn = 0.4 (ip - in)} 460 360 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RA2 w=0.5e-6 l=138e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l29 sig_type=std_logic lab=in}
C {lab_pin.sym} 800 430 0 0 {name=l30 sig_type=std_logic lab=tn}
T {matched to RA1} 860 360 0 0 0.16 0.16 {}
