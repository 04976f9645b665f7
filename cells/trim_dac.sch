v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 80 0 0 {name=p_op1 lab=op1}
C {iopin.sym} -400 120 0 0 {name=p_on1 lab=on1}
C {ipin.sym} -400 160 0 0 {name=p_b6 lab=b6}
C {ipin.sym} -400 200 0 0 {name=p_b5 lab=b5}
C {ipin.sym} -400 240 0 0 {name=p_b4 lab=b4}
C {ipin.sym} -400 280 0 0 {name=p_b3 lab=b3}
C {ipin.sym} -400 320 0 0 {name=p_b2 lab=b2}
C {ipin.sym} -400 360 0 0 {name=p_b1 lab=b1}
C {ipin.sym} -400 400 0 0 {name=p_b0 lab=b0}
C {ipin.sym} -400 440 0 0 {name=p_bb6 lab=bb6}
C {ipin.sym} -400 480 0 0 {name=p_bb5 lab=bb5}
C {ipin.sym} -400 520 0 0 {name=p_bb4 lab=bb4}
C {ipin.sym} -400 560 0 0 {name=p_bb3 lab=bb3}
C {ipin.sym} -400 600 0 0 {name=p_bb2 lab=bb2}
C {ipin.sym} -400 640 0 0 {name=p_bb1 lab=bb1}
C {ipin.sym} -400 680 0 0 {name=p_bb0 lab=bb0}
C {ipin.sym} -400 720 0 0 {name=p_cal lab=cal}
C {ipin.sym} -400 760 0 0 {name=p_calb lab=calb}
C {iopin.sym} -400 800 0 0 {name=p_ib lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MREF w=243.2u l=2u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l_MREFd sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 -150 0 0 {name=l_MREFg sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -120 0 1 {name=l_MREFs sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l_MREFb sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MU6 w=121.6u l=2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=l_MU6d sig_type=std_logic lab=d6}
C {lab_pin.sym} 230 100 0 0 {name=l_MU6g sig_type=std_logic lab=ib}
C {lab_pin.sym} 270 130 0 1 {name=l_MU6s sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 100 0 1 {name=l_MU6b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -150 0 0 {name=MSN6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -180 0 1 {name=l_MSN6d sig_type=std_logic lab=on1}
C {lab_pin.sym} 230 -150 0 0 {name=l_MSN6g sig_type=std_logic lab=b6}
C {lab_pin.sym} 270 -120 0 1 {name=l_MSN6s sig_type=std_logic lab=d6}
C {lab_pin.sym} 270 -150 0 1 {name=l_MSN6b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 -150 0 0 {name=MSP6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 390 -180 0 1 {name=l_MSP6d sig_type=std_logic lab=op1}
C {lab_pin.sym} 350 -150 0 0 {name=l_MSP6g sig_type=std_logic lab=bb6}
C {lab_pin.sym} 390 -120 0 1 {name=l_MSP6s sig_type=std_logic lab=d6}
C {lab_pin.sym} 390 -150 0 1 {name=l_MSP6b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 670 100 0 0 {name=MU5 w=60.8u l=2u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 690 70 0 1 {name=l_MU5d sig_type=std_logic lab=d5}
C {lab_pin.sym} 650 100 0 0 {name=l_MU5g sig_type=std_logic lab=ib}
C {lab_pin.sym} 690 130 0 1 {name=l_MU5s sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 100 0 1 {name=l_MU5b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 670 -150 0 0 {name=MSN5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 690 -180 0 1 {name=l_MSN5d sig_type=std_logic lab=on1}
C {lab_pin.sym} 650 -150 0 0 {name=l_MSN5g sig_type=std_logic lab=b5}
C {lab_pin.sym} 690 -120 0 1 {name=l_MSN5s sig_type=std_logic lab=d5}
C {lab_pin.sym} 690 -150 0 1 {name=l_MSN5b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 -150 0 0 {name=MSP5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 810 -180 0 1 {name=l_MSP5d sig_type=std_logic lab=op1}
C {lab_pin.sym} 770 -150 0 0 {name=l_MSP5g sig_type=std_logic lab=bb5}
C {lab_pin.sym} 810 -120 0 1 {name=l_MSP5s sig_type=std_logic lab=d5}
C {lab_pin.sym} 810 -150 0 1 {name=l_MSP5b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1090 100 0 0 {name=MU4 w=30.4u l=2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1110 70 0 1 {name=l_MU4d sig_type=std_logic lab=d4}
C {lab_pin.sym} 1070 100 0 0 {name=l_MU4g sig_type=std_logic lab=ib}
C {lab_pin.sym} 1110 130 0 1 {name=l_MU4s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1110 100 0 1 {name=l_MU4b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1090 -150 0 0 {name=MSN4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1110 -180 0 1 {name=l_MSN4d sig_type=std_logic lab=on1}
C {lab_pin.sym} 1070 -150 0 0 {name=l_MSN4g sig_type=std_logic lab=b4}
C {lab_pin.sym} 1110 -120 0 1 {name=l_MSN4s sig_type=std_logic lab=d4}
C {lab_pin.sym} 1110 -150 0 1 {name=l_MSN4b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1210 -150 0 0 {name=MSP4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 -180 0 1 {name=l_MSP4d sig_type=std_logic lab=op1}
C {lab_pin.sym} 1190 -150 0 0 {name=l_MSP4g sig_type=std_logic lab=bb4}
C {lab_pin.sym} 1230 -120 0 1 {name=l_MSP4s sig_type=std_logic lab=d4}
C {lab_pin.sym} 1230 -150 0 1 {name=l_MSP4b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1510 100 0 0 {name=MU3 w=15.2u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 70 0 1 {name=l_MU3d sig_type=std_logic lab=d3}
C {lab_pin.sym} 1490 100 0 0 {name=l_MU3g sig_type=std_logic lab=ib}
C {lab_pin.sym} 1530 130 0 1 {name=l_MU3s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1530 100 0 1 {name=l_MU3b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1510 -150 0 0 {name=MSN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 -180 0 1 {name=l_MSN3d sig_type=std_logic lab=on1}
C {lab_pin.sym} 1490 -150 0 0 {name=l_MSN3g sig_type=std_logic lab=b3}
C {lab_pin.sym} 1530 -120 0 1 {name=l_MSN3s sig_type=std_logic lab=d3}
C {lab_pin.sym} 1530 -150 0 1 {name=l_MSN3b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1630 -150 0 0 {name=MSP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1650 -180 0 1 {name=l_MSP3d sig_type=std_logic lab=op1}
C {lab_pin.sym} 1610 -150 0 0 {name=l_MSP3g sig_type=std_logic lab=bb3}
C {lab_pin.sym} 1650 -120 0 1 {name=l_MSP3s sig_type=std_logic lab=d3}
C {lab_pin.sym} 1650 -150 0 1 {name=l_MSP3b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1930 100 0 0 {name=MU2 w=7.6u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1950 70 0 1 {name=l_MU2d sig_type=std_logic lab=d2}
C {lab_pin.sym} 1910 100 0 0 {name=l_MU2g sig_type=std_logic lab=ib}
C {lab_pin.sym} 1950 130 0 1 {name=l_MU2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1950 100 0 1 {name=l_MU2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1930 -150 0 0 {name=MSN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1950 -180 0 1 {name=l_MSN2d sig_type=std_logic lab=on1}
C {lab_pin.sym} 1910 -150 0 0 {name=l_MSN2g sig_type=std_logic lab=b2}
C {lab_pin.sym} 1950 -120 0 1 {name=l_MSN2s sig_type=std_logic lab=d2}
C {lab_pin.sym} 1950 -150 0 1 {name=l_MSN2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -150 0 0 {name=MSP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -180 0 1 {name=l_MSP2d sig_type=std_logic lab=op1}
C {lab_pin.sym} 2030 -150 0 0 {name=l_MSP2g sig_type=std_logic lab=bb2}
C {lab_pin.sym} 2070 -120 0 1 {name=l_MSP2s sig_type=std_logic lab=d2}
C {lab_pin.sym} 2070 -150 0 1 {name=l_MSP2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 100 0 0 {name=MU1 w=3.8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 70 0 1 {name=l_MU1d sig_type=std_logic lab=d1}
C {lab_pin.sym} 2330 100 0 0 {name=l_MU1g sig_type=std_logic lab=ib}
C {lab_pin.sym} 2370 130 0 1 {name=l_MU1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2370 100 0 1 {name=l_MU1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -150 0 0 {name=MSN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 -180 0 1 {name=l_MSN1d sig_type=std_logic lab=on1}
C {lab_pin.sym} 2330 -150 0 0 {name=l_MSN1g sig_type=std_logic lab=b1}
C {lab_pin.sym} 2370 -120 0 1 {name=l_MSN1s sig_type=std_logic lab=d1}
C {lab_pin.sym} 2370 -150 0 1 {name=l_MSN1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2470 -150 0 0 {name=MSP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2490 -180 0 1 {name=l_MSP1d sig_type=std_logic lab=op1}
C {lab_pin.sym} 2450 -150 0 0 {name=l_MSP1g sig_type=std_logic lab=bb1}
C {lab_pin.sym} 2490 -120 0 1 {name=l_MSP1s sig_type=std_logic lab=d1}
C {lab_pin.sym} 2490 -150 0 1 {name=l_MSP1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2770 100 0 0 {name=MU0 w=1.9u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2790 70 0 1 {name=l_MU0d sig_type=std_logic lab=d0}
C {lab_pin.sym} 2750 100 0 0 {name=l_MU0g sig_type=std_logic lab=ib}
C {lab_pin.sym} 2790 130 0 1 {name=l_MU0s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2790 100 0 1 {name=l_MU0b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2770 -150 0 0 {name=MSN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2790 -180 0 1 {name=l_MSN0d sig_type=std_logic lab=on1}
C {lab_pin.sym} 2750 -150 0 0 {name=l_MSN0g sig_type=std_logic lab=b0}
C {lab_pin.sym} 2790 -120 0 1 {name=l_MSN0s sig_type=std_logic lab=d0}
C {lab_pin.sym} 2790 -150 0 1 {name=l_MSN0b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2890 -150 0 0 {name=MSP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2910 -180 0 1 {name=l_MSP0d sig_type=std_logic lab=op1}
C {lab_pin.sym} 2870 -150 0 0 {name=l_MSP0g sig_type=std_logic lab=bb0}
C {lab_pin.sym} 2910 -120 0 1 {name=l_MSP0s sig_type=std_logic lab=d0}
C {lab_pin.sym} 2910 -150 0 1 {name=l_MSP0b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3190 100 0 0 {name=MH1 w=1.9u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3210 70 0 1 {name=l_MH1d sig_type=std_logic lab=hm}
C {lab_pin.sym} 3170 100 0 0 {name=l_MH1g sig_type=std_logic lab=ib}
C {lab_pin.sym} 3210 130 0 1 {name=l_MH1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 3210 100 0 1 {name=l_MH1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3190 350 0 0 {name=MH2 w=1.9u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3210 320 0 1 {name=l_MH2d sig_type=std_logic lab=dh}
C {lab_pin.sym} 3170 350 0 0 {name=l_MH2g sig_type=std_logic lab=ib}
C {lab_pin.sym} 3210 380 0 1 {name=l_MH2s sig_type=std_logic lab=hm}
C {lab_pin.sym} 3210 350 0 1 {name=l_MH2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3190 -150 0 0 {name=MHP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3210 -180 0 1 {name=l_MHPd sig_type=std_logic lab=op1}
C {lab_pin.sym} 3170 -150 0 0 {name=l_MHPg sig_type=std_logic lab=cal}
C {lab_pin.sym} 3210 -120 0 1 {name=l_MHPs sig_type=std_logic lab=dh}
C {lab_pin.sym} 3210 -150 0 1 {name=l_MHPb sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3310 -150 0 0 {name=MHN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3330 -180 0 1 {name=l_MHNd sig_type=std_logic lab=on1}
C {lab_pin.sym} 3290 -150 0 0 {name=l_MHNg sig_type=std_logic lab=calb}
C {lab_pin.sym} 3330 -120 0 1 {name=l_MHNs sig_type=std_logic lab=dh}
C {lab_pin.sym} 3330 -150 0 1 {name=l_MHNb sig_type=std_logic lab=vss}
T {trim_dac: 7-bit current-steering trim on the first stage outputs. Each bit is one NMOS of 2^k fingers that always flows, steered to on1 (bit = 1, raises op - on) or op1 (bit = 0): the difference moves by 2 Iu a code, step = 2 Iu / gm1, span = 127 Iu / gm1.} -400 -400 0 0 0.25 0.25 {}
T {The unit Iu = ib / 128 (reference of 128 fingers carrying full scale, 2.5 uA: Iu = 19.5 nA). The 2.49 uA that the DAC sinks is taken out of the first stage (its bleed is smaller by the mean 1.25 uA a side), not added from vdd.} -400 -370 0 0 0.25 0.25 {}
T {Units have the finger W and L of the first stage bleed (1.9u / 2u), so unit and bleed track over process. Half-unit cell (two unit fingers in series, about Iu/2) steered by cal: to op1 while calibrating, to on1 after, so the trim moves by half a step when cal falls and the search rounds to the nearest code.} -400 -340 0 0 0.25 0.25 {}
T {reference: 128 unit fingers of 1.9u/2u carry ib = 2.5 uA, so Iu = 19.5 nA} -60 -100 0 0 0.16 0.16 {}
T {bit 6: 64 unit fingers, 64 Iu} 190 150 0 0 0.16 0.16 {}
T {bit 6 to on1 when b6 = 1: minimum length, small drain load on the first stage} 190 -100 0 0 0.16 0.16 {}
T {bit 6 to op1 when b6 = 0} 310 -100 0 0 0.16 0.16 {}
T {bit 5: 32 unit fingers, 32 Iu} 610 150 0 0 0.16 0.16 {}
T {bit 5 to on1 when b5 = 1: minimum length, small drain load on the first stage} 610 -100 0 0 0.16 0.16 {}
T {bit 5 to op1 when b5 = 0} 730 -100 0 0 0.16 0.16 {}
T {bit 4: 16 unit fingers, 16 Iu} 1030 150 0 0 0.16 0.16 {}
T {bit 4 to on1 when b4 = 1: minimum length, small drain load on the first stage} 1030 -100 0 0 0.16 0.16 {}
T {bit 4 to op1 when b4 = 0} 1150 -100 0 0 0.16 0.16 {}
T {bit 3: 8 unit fingers, 8 Iu} 1450 150 0 0 0.16 0.16 {}
T {bit 3 to on1 when b3 = 1: minimum length, small drain load on the first stage} 1450 -100 0 0 0.16 0.16 {}
T {bit 3 to op1 when b3 = 0} 1570 -100 0 0 0.16 0.16 {}
T {bit 2: 4 unit fingers, 4 Iu} 1870 150 0 0 0.16 0.16 {}
T {bit 2 to on1 when b2 = 1: minimum length, small drain load on the first stage} 1870 -100 0 0 0.16 0.16 {}
T {bit 2 to op1 when b2 = 0} 1990 -100 0 0 0.16 0.16 {}
T {bit 1: 2 unit fingers, 2 Iu} 2290 150 0 0 0.16 0.16 {}
T {bit 1 to on1 when b1 = 1: minimum length, small drain load on the first stage} 2290 -100 0 0 0.16 0.16 {}
T {bit 1 to op1 when b1 = 0} 2410 -100 0 0 0.16 0.16 {}
T {bit 0: 1 unit fingers, 1 Iu} 2710 150 0 0 0.16 0.16 {}
T {bit 0 to on1 when b0 = 1: minimum length, small drain load on the first stage} 2710 -100 0 0 0.16 0.16 {}
T {bit 0 to op1 when b0 = 0} 2830 -100 0 0 0.16 0.16 {}
T {half-unit cell, lower unit finger} 3130 150 0 0 0.16 0.16 {}
T {half-unit cell, upper unit finger: two in series give about Iu/2} 3130 400 0 0 0.16 0.16 {}
T {half unit to op1 while calibrating} 3130 -100 0 0 0.16 0.16 {}
T {half unit to on1 after calibration} 3250 -100 0 0 0.16 0.16 {}
