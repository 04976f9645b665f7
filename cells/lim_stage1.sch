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
C {iopin.sym} -400 280 0 0 {name=p_ibn lab=ibn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MR w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l_MRd sig_type=std_logic lab=ibp}
C {lab_pin.sym} -20 -150 0 0 {name=l_MRg sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 -180 0 1 {name=l_MRs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l_MRb sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -150 0 0 {name=MT w=48u l=1u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -120 0 1 {name=l_MTd sig_type=std_logic lab=cs}
C {lab_pin.sym} 230 -150 0 0 {name=l_MTg sig_type=std_logic lab=ibp}
C {lab_pin.sym} 270 -180 0 1 {name=l_MTs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 -150 0 1 {name=l_MTb sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M1 w=60u l=0.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l_M1d sig_type=std_logic lab=on}
C {lab_pin.sym} 480 0 0 0 {name=l_M1g sig_type=std_logic lab=ip}
C {lab_pin.sym} 520 -30 0 1 {name=l_M1s sig_type=std_logic lab=cs}
C {lab_pin.sym} 520 0 0 1 {name=l_M1b sig_type=std_logic lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=M2 w=60u l=0.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 1 {name=l_M2d sig_type=std_logic lab=op}
C {lab_pin.sym} 730 0 0 0 {name=l_M2g sig_type=std_logic lab=in}
C {lab_pin.sym} 770 -30 0 1 {name=l_M2s sig_type=std_logic lab=cs}
C {lab_pin.sym} 770 0 0 1 {name=l_M2b sig_type=std_logic lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=ML1 w=24u l=0.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 280 0 1 {name=l_ML1d sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 250 0 0 {name=l_ML1g sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 220 0 1 {name=l_ML1s sig_type=std_logic lab=on}
C {lab_pin.sym} 520 250 0 1 {name=l_ML1b sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 250 0 0 {name=ML2 w=24u l=0.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 280 0 1 {name=l_ML2d sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 250 0 0 {name=l_ML2g sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 220 0 1 {name=l_ML2s sig_type=std_logic lab=op}
C {lab_pin.sym} 770 250 0 1 {name=l_ML2b sig_type=std_logic lab=op}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNR w=2u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l_MNRd sig_type=std_logic lab=ibn}
C {lab_pin.sym} -20 250 0 0 {name=l_MNRg sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 280 0 1 {name=l_MNRs sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l_MNRb sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MB1 w=5.7u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l_MB1d sig_type=std_logic lab=on}
C {lab_pin.sym} 980 250 0 0 {name=l_MB1g sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1020 280 0 1 {name=l_MB1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 250 0 1 {name=l_MB1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 250 0 0 {name=MB2 w=5.7u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 220 0 1 {name=l_MB2d sig_type=std_logic lab=op}
C {lab_pin.sym} 1230 250 0 0 {name=l_MB2g sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1270 280 0 1 {name=l_MB2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 250 0 1 {name=l_MB2b sig_type=std_logic lab=vss}
T {lim_stage1: first limiter stage, 30 uA for the calibration's decision noise and the trim DAC on its outputs. PMOS pair (n-well on its common source), PMOS diode loads (each on its own n-well at its source, so no body effect lifts the output common mode), NMOS bleed that takes 7.1 uA of the 15 uA per side (the trim DAC takes its 1.9 uA mean per side out of the bleed) from the load.} -400 -300 0 0 0.25 0.25 {}
T {Gain = gm(pair)/gm(load), a ratio of same-type devices in weak inversion: near 7.4 dB at 6 uA per load. 30 uA from vdd plus the two 2.5 uA references.} -400 -270 0 0 0.25 0.25 {}
T {tail reference: two 2u/1u fingers of the tail at ibp = 2.5 uA} -60 -100 0 0 0.16 0.16 {}
T {tail: 12 x the reference, 30 uA; wide so its Vsd,sat leaves headroom at ss_0C_1v08 with the input common mode at vcm; L = 1u for output resistance} 190 -100 0 0 0.16 0.16 {}
T {pair: 15 uA, gm1 near 320 uS (it sets the trim step 2 Iu/gm1) in weak inversion keeps Vsg and so the tail's headroom at 1.08 V; 30 um2 a side keeps its flicker under the decision-noise budget} 440 50 0 0 0.16 0.16 {}
T {pair: matched to M1} 690 50 0 0 0.16 0.16 {}
T {load: 6 uA, gm = gm(pair)/2.4; wide for a low Vsg (output common mode near 0.38 V at tt)} 440 300 0 0 0.16 0.16 {}
T {load: matched to ML1} 690 300 0 0 0.16 0.16 {}
T {bleed reference at ibn = 2.5 uA; long for matching and output resistance} -60 300 0 0 0.16 0.16 {}
T {bleed: 7.1 uA (2.85 x the reference) out of the 15 uA, sets the gain} 940 300 0 0 0.16 0.16 {}
T {bleed: matched to MB1} 1190 300 0 0 0.16 0.16 {}
