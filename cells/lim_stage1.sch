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
T {lim_stage1: first limiter stage, 30 uA in the pair for the calibration's decision noise and the trim DAC on its outputs. PMOS pair, PMOS diode loads on their own n-wells, NMOS bleed that takes 7.5 uA of the 15 uA per side (the trim DAC takes its 1.9 uA mean per side beside it).} -400 -300 0 0 0.25 0.25 {}
T {Gain = I(pair)/I(load): pair and loads at one current density and one length. The bleed is a fixed share of the stage's own tail, taken by M3A/M3B beside the pair.} -400 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MR w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l_MRd sig_type=std_logic lab=ibp}
C {lab_pin.sym} -20 -150 0 0 {name=l_MRg sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 -180 0 1 {name=l_MRs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l_MRb sig_type=std_logic lab=vdd}
T {tail reference: two 2u/1u fingers at ibp = 2.5 uA} -60 -100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -150 0 0 {name=MT w=52u l=1u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -120 0 1 {name=l_MTd sig_type=std_logic lab=cs}
C {lab_pin.sym} 230 -150 0 0 {name=l_MTg sig_type=std_logic lab=ibp}
C {lab_pin.sym} 270 -180 0 1 {name=l_MTs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 -150 0 1 {name=l_MTb sig_type=std_logic lab=vdd}
T {tail: 13 x the reference, 32.5 uA (30 uA for the pair, 2.5 uA for the bleed share); wide for headroom at ss_0C_1v08; L = 1u for output resistance} 190 -100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M1 w=60u l=0.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l_M1d sig_type=std_logic lab=on}
C {lab_pin.sym} 480 0 0 0 {name=l_M1g sig_type=std_logic lab=ip}
C {lab_pin.sym} 520 -30 0 1 {name=l_M1s sig_type=std_logic lab=cs}
C {lab_pin.sym} 520 0 0 1 {name=l_M1b sig_type=std_logic lab=cs}
T {pair: 15 uA, gm1 near 330 uS sets the trim step 2 Iu/gm1; weak inversion keeps Vsg and the tail's headroom; 30 um2 a side keeps its flicker under the decision-noise budget} 440 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=M2 w=60u l=0.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 1 {name=l_M2d sig_type=std_logic lab=op}
C {lab_pin.sym} 730 0 0 0 {name=l_M2g sig_type=std_logic lab=in}
C {lab_pin.sym} 770 -30 0 1 {name=l_M2s sig_type=std_logic lab=cs}
C {lab_pin.sym} 770 0 0 1 {name=l_M2b sig_type=std_logic lab=cs}
T {pair: matched to M1} 690 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3A w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l_M3Ad sig_type=std_logic lab=nb}
C {lab_pin.sym} 980 0 0 0 {name=l_M3Ag sig_type=std_logic lab=ip}
C {lab_pin.sym} 1020 -30 0 1 {name=l_M3As sig_type=std_logic lab=cs}
C {lab_pin.sym} 1020 0 0 1 {name=l_M3Ab sig_type=std_logic lab=cs}
T {bleed share: one pair finger on ip, 1/26 of the tail; with M3B the 2.5 uA share into the bleed reference} 940 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=M3B w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 30 0 1 {name=l_M3Bd sig_type=std_logic lab=nb}
C {lab_pin.sym} 1230 0 0 0 {name=l_M3Bg sig_type=std_logic lab=in}
C {lab_pin.sym} 1270 -30 0 1 {name=l_M3Bs sig_type=std_logic lab=cs}
C {lab_pin.sym} 1270 0 0 1 {name=l_M3Bb sig_type=std_logic lab=cs}
T {bleed share: one pair finger on in; with M3A its current holds under a differential input} 1190 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=ML1 w=22u l=0.5u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 280 0 1 {name=l_ML1d sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 250 0 0 {name=l_ML1g sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 220 0 1 {name=l_ML1s sig_type=std_logic lab=on}
C {lab_pin.sym} 520 250 0 1 {name=l_ML1b sig_type=std_logic lab=on}
T {load: 5.6 uA at about the pair's current density (22u against 60u at 15 uA), same length; wide for a low Vsg} 440 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 250 0 0 {name=ML2 w=22u l=0.5u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 280 0 1 {name=l_ML2d sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 250 0 0 {name=l_ML2g sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 220 0 1 {name=l_ML2s sig_type=std_logic lab=op}
C {lab_pin.sym} 770 250 0 1 {name=l_ML2b sig_type=std_logic lab=op}
T {load: matched to ML1} 690 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNR w=4.5u l=2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l_MNRd sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 250 0 0 {name=l_MNRg sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 280 0 1 {name=l_MNRs sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l_MNRb sig_type=std_logic lab=vss}
T {bleed reference: three 1.5u/2u fingers at the 2.5 uA share; long for matching and output resistance} -60 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MB1 w=13.5u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l_MB1d sig_type=std_logic lab=on}
C {lab_pin.sym} 980 250 0 0 {name=l_MB1g sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 280 0 1 {name=l_MB1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 250 0 1 {name=l_MB1b sig_type=std_logic lab=vss}
T {bleed: nine fingers of the reference, three times the share, 7.5 uA out of the 15 uA; with the DAC's 1.9 uA it leaves 5.6 uA in the load} 940 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 250 0 0 {name=MB2 w=13.5u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 220 0 1 {name=l_MB2d sig_type=std_logic lab=op}
C {lab_pin.sym} 1230 250 0 0 {name=l_MB2g sig_type=std_logic lab=nb}
C {lab_pin.sym} 1270 280 0 1 {name=l_MB2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 250 0 1 {name=l_MB2b sig_type=std_logic lab=vss}
T {bleed: matched to MB1} 1190 300 0 0 0.16 0.16 {}
