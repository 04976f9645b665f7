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
C {opin.sym} -400 160 0 0 {name=p_op lab=op}
C {opin.sym} -400 200 0 0 {name=p_on lab=on}
C {iopin.sym} -400 240 0 0 {name=p_ibp lab=ibp}
T {lim_stage: limiter stage 2 to 6. PMOS pair (n-well on its common source), PMOS diode loads (each on its own n-well at its source), NMOS bleed that takes 3.75 uA of the 6.25 uA per side from the load.} -400 -300 0 0 0.25 0.25 {}
T {Gain = gm(pair)/gm(load) = I(pair)/I(load): pair and loads at one current density and one length, so gm/ID cancels. The bleed is a fixed share of the stage's own tail, taken by M3A/M3B beside the pair, so I(load)/I(pair) holds whatever the tail does.} -400 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MR w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l_MRd sig_type=std_logic lab=ibp}
C {lab_pin.sym} -20 -150 0 0 {name=l_MRg sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 -180 0 1 {name=l_MRs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l_MRb sig_type=std_logic lab=vdd}
T {tail reference: two 4u/1u fingers at ibp = 2.5 uA} -60 -100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -150 0 0 {name=MT w=48u l=1u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -120 0 1 {name=l_MTd sig_type=std_logic lab=cs}
C {lab_pin.sym} 230 -150 0 0 {name=l_MTg sig_type=std_logic lab=ibp}
C {lab_pin.sym} 270 -180 0 1 {name=l_MTs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 -150 0 1 {name=l_MTb sig_type=std_logic lab=vdd}
T {tail: 6 x the reference, 15 uA (12.5 uA for the pair, 2.5 uA for the bleed share); wide so its Vsd,sat leaves headroom at ss_0C_1v08; L = 1u for output resistance} 190 -100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M1 w=12u l=0.3u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l_M1d sig_type=std_logic lab=on}
C {lab_pin.sym} 480 0 0 0 {name=l_M1g sig_type=std_logic lab=ip}
C {lab_pin.sym} 520 -30 0 1 {name=l_M1s sig_type=std_logic lab=cs}
C {lab_pin.sym} 520 0 0 1 {name=l_M1b sig_type=std_logic lab=cs}
T {pair: five 2.4u/0.3u fingers at 6.25 uA, the fingers of M3A/M3B and the loads; weak inversion keeps Vsg and so the tail's headroom at 1.08 V; 0.3u for bandwidth} 440 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=M2 w=12u l=0.3u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 1 {name=l_M2d sig_type=std_logic lab=op}
C {lab_pin.sym} 730 0 0 0 {name=l_M2g sig_type=std_logic lab=in}
C {lab_pin.sym} 770 -30 0 1 {name=l_M2s sig_type=std_logic lab=cs}
C {lab_pin.sym} 770 0 0 1 {name=l_M2b sig_type=std_logic lab=cs}
T {pair: matched to M1} 690 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3A w=2.4u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l_M3Ad sig_type=std_logic lab=nb}
C {lab_pin.sym} 980 0 0 0 {name=l_M3Ag sig_type=std_logic lab=ip}
C {lab_pin.sym} 1020 -30 0 1 {name=l_M3As sig_type=std_logic lab=cs}
C {lab_pin.sym} 1020 0 0 1 {name=l_M3Ab sig_type=std_logic lab=cs}
T {bleed share: one pair finger on ip, 1/12 of the tail; with M3B the 2.5 uA share into the bleed reference} 940 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=M3B w=2.4u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 30 0 1 {name=l_M3Bd sig_type=std_logic lab=nb}
C {lab_pin.sym} 1230 0 0 0 {name=l_M3Bg sig_type=std_logic lab=in}
C {lab_pin.sym} 1270 -30 0 1 {name=l_M3Bs sig_type=std_logic lab=cs}
C {lab_pin.sym} 1270 0 0 1 {name=l_M3Bb sig_type=std_logic lab=cs}
T {bleed share: one pair finger on in; with M3A its current holds under a differential input} 1190 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=ML1 w=4.8u l=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 280 0 1 {name=l_ML1d sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 250 0 0 {name=l_ML1g sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 220 0 1 {name=l_ML1s sig_type=std_logic lab=on}
C {lab_pin.sym} 520 250 0 1 {name=l_ML1b sig_type=std_logic lab=on}
T {load: two pair fingers, 2.5 uA at the pair's current density and length, so gain = I(pair)/I(load) = 5/2} 440 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 250 0 0 {name=ML2 w=4.8u l=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 280 0 1 {name=l_ML2d sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 250 0 0 {name=l_ML2g sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 220 0 1 {name=l_ML2s sig_type=std_logic lab=op}
C {lab_pin.sym} 770 250 0 1 {name=l_ML2b sig_type=std_logic lab=op}
T {load: matched to ML1} 690 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNR w=3u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l_MNRd sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 250 0 0 {name=l_MNRg sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 280 0 1 {name=l_MNRs sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l_MNRb sig_type=std_logic lab=vss}
T {bleed reference: two 1.5u/2u fingers at the 2.5 uA share; long for matching and output resistance} -60 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MB1 w=4.5u l=2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l_MB1d sig_type=std_logic lab=on}
C {lab_pin.sym} 980 250 0 0 {name=l_MB1g sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 280 0 1 {name=l_MB1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 250 0 1 {name=l_MB1b sig_type=std_logic lab=vss}
T {bleed: three fingers of the reference, 3.75 uA out of the 6.25 uA; sets the gain} 940 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 250 0 0 {name=MB2 w=4.5u l=2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 220 0 1 {name=l_MB2d sig_type=std_logic lab=op}
C {lab_pin.sym} 1230 250 0 0 {name=l_MB2g sig_type=std_logic lab=nb}
C {lab_pin.sym} 1270 280 0 1 {name=l_MB2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 250 0 1 {name=l_MB2b sig_type=std_logic lab=vss}
T {bleed: matched to MB1} 1190 300 0 0 0.16 0.16 {}
