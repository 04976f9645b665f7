v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=pd}
C {opin.sym} -400 -640 0 0 {name=p5 lab=ibp1}
C {opin.sym} -400 -600 0 0 {name=p6 lab=ibp2}
C {opin.sym} -400 -560 0 0 {name=p7 lab=ibp3}
C {opin.sym} -400 -520 0 0 {name=p8 lab=ibp4}
C {opin.sym} -400 -480 0 0 {name=p9 lab=ibp5}
C {opin.sym} -400 -440 0 0 {name=p10 lab=ibp6}
C {opin.sym} -400 -160 0 0 {name=p17 lab=ibdac}
C {opin.sym} -400 -120 0 0 {name=p18 lab=ibsl}
C {opin.sym} -400 -80 0 0 {name=p19 lab=vcm}
T {lim_bias: cascode mirrors from iref = 10 uA (into iref). Cascode gates are biased by iref itself through R1/R2:} -400 0 0 0 0.2 0.2 {}
T {no second bias branch, no start-up. Own branches: iref 10 uA + PMOS reference 5 uA + vcm replica 2 uA.} -400 30 0 0 0.2 0.2 {}
T {Outputs: ibp1-6, ibsl sink 2.5 uA; ibdac sources 10 uA. pd = 1 cuts all currents.} -400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -800 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -830 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 200 -770 0 0 {name=l2 sig_type=std_logic lab=a}
T {rppd 30u/0.5u, about 17 kohm: 10 uA makes the 0.17 V that lifts the cascode gate (iref) above the mirror gate a; rppd for its small spread and drift} 140 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -800 0 0 {name=MN0 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -830 0 0 {name=l3 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 640 -770 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -800 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 -800 0 0 {name=l6 sig_type=std_logic lab=vss}
T {input mirror, 4 units of 4u/4u for 10 uA: moderate inversion, long for output resistance and matching} 560 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -800 0 0 {name=MNC0 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -830 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 -770 0 0 {name=l8 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 1020 -800 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1060 -800 0 0 {name=l10 sig_type=std_logic lab=vss}
T {input cascode, 4 units of 4u/0.5u: low Vgs so that its drain a keeps MN0 gate and leaves room above sn0} 980 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -800 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -830 0 0 {name=l11 sig_type=std_logic lab=np1}
C {lab_pin.sym} 1480 -770 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -800 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 1480 -800 0 0 {name=l14 sig_type=std_logic lab=vss}
T {ibp1 sink, one 4u/4u unit = 10 uA/4 = 2.5 uA} 1400 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -800 0 0 {name=MNC1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -830 0 0 {name=l15 sig_type=std_logic lab=ibp1}
C {lab_pin.sym} 1900 -770 0 0 {name=l16 sig_type=std_logic lab=np1}
C {lab_pin.sym} 1860 -800 0 0 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1900 -800 0 0 {name=l18 sig_type=std_logic lab=vss}
T {ibp1 cascode, one 4u/0.5u unit: output resistance over vdd} 1820 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -800 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -830 0 0 {name=l19 sig_type=std_logic lab=np2}
C {lab_pin.sym} 2320 -770 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -800 0 0 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} 2320 -800 0 0 {name=l22 sig_type=std_logic lab=vss}
T {ibp2 sink, one 4u/4u unit = 10 uA/4 = 2.5 uA} 2240 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -540 0 0 {name=MNC2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -570 0 0 {name=l23 sig_type=std_logic lab=ibp2}
C {lab_pin.sym} 220 -510 0 0 {name=l24 sig_type=std_logic lab=np2}
C {lab_pin.sym} 180 -540 0 0 {name=l25 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 -540 0 0 {name=l26 sig_type=std_logic lab=vss}
T {ibp2 cascode, one 4u/0.5u unit: output resistance over vdd} 140 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -540 0 0 {name=MN3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -570 0 0 {name=l27 sig_type=std_logic lab=np3}
C {lab_pin.sym} 640 -510 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -540 0 0 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 -540 0 0 {name=l30 sig_type=std_logic lab=vss}
T {ibp3 sink, one 4u/4u unit = 10 uA/4 = 2.5 uA} 560 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -540 0 0 {name=MNC3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -570 0 0 {name=l31 sig_type=std_logic lab=ibp3}
C {lab_pin.sym} 1060 -510 0 0 {name=l32 sig_type=std_logic lab=np3}
C {lab_pin.sym} 1020 -540 0 0 {name=l33 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1060 -540 0 0 {name=l34 sig_type=std_logic lab=vss}
T {ibp3 cascode, one 4u/0.5u unit: output resistance over vdd} 980 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -540 0 0 {name=MN4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -570 0 0 {name=l35 sig_type=std_logic lab=np4}
C {lab_pin.sym} 1480 -510 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -540 0 0 {name=l37 sig_type=std_logic lab=a}
C {lab_pin.sym} 1480 -540 0 0 {name=l38 sig_type=std_logic lab=vss}
T {ibp4 sink, one 4u/4u unit = 10 uA/4 = 2.5 uA} 1400 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -540 0 0 {name=MNC4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -570 0 0 {name=l39 sig_type=std_logic lab=ibp4}
C {lab_pin.sym} 1900 -510 0 0 {name=l40 sig_type=std_logic lab=np4}
C {lab_pin.sym} 1860 -540 0 0 {name=l41 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1900 -540 0 0 {name=l42 sig_type=std_logic lab=vss}
T {ibp4 cascode, one 4u/0.5u unit: output resistance over vdd} 1820 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -540 0 0 {name=MN5 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -570 0 0 {name=l43 sig_type=std_logic lab=np5}
C {lab_pin.sym} 2320 -510 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -540 0 0 {name=l45 sig_type=std_logic lab=a}
C {lab_pin.sym} 2320 -540 0 0 {name=l46 sig_type=std_logic lab=vss}
T {ibp5 sink, one 4u/4u unit = 10 uA/4 = 2.5 uA} 2240 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -280 0 0 {name=MNC5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -310 0 0 {name=l47 sig_type=std_logic lab=ibp5}
C {lab_pin.sym} 220 -250 0 0 {name=l48 sig_type=std_logic lab=np5}
C {lab_pin.sym} 180 -280 0 0 {name=l49 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 -280 0 0 {name=l50 sig_type=std_logic lab=vss}
T {ibp5 cascode, one 4u/0.5u unit: output resistance over vdd} 140 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -280 0 0 {name=MN6 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -310 0 0 {name=l51 sig_type=std_logic lab=np6}
C {lab_pin.sym} 640 -250 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -280 0 0 {name=l53 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 -280 0 0 {name=l54 sig_type=std_logic lab=vss}
T {ibp6 sink, one 4u/4u unit = 10 uA/4 = 2.5 uA} 560 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -280 0 0 {name=MNC6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -310 0 0 {name=l55 sig_type=std_logic lab=ibp6}
C {lab_pin.sym} 1060 -250 0 0 {name=l56 sig_type=std_logic lab=np6}
C {lab_pin.sym} 1020 -280 0 0 {name=l57 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1060 -280 0 0 {name=l58 sig_type=std_logic lab=vss}
T {ibp6 cascode, one 4u/0.5u unit: output resistance over vdd} 980 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -280 0 0 {name=MN7 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -310 0 0 {name=l59 sig_type=std_logic lab=np7}
C {lab_pin.sym} 1480 -250 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -280 0 0 {name=l61 sig_type=std_logic lab=a}
C {lab_pin.sym} 1480 -280 0 0 {name=l62 sig_type=std_logic lab=vss}
T {ibsl sink, one unit = 2.5 uA} 1400 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -280 0 0 {name=MNC7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -310 0 0 {name=l63 sig_type=std_logic lab=ibsl}
C {lab_pin.sym} 1900 -250 0 0 {name=l64 sig_type=std_logic lab=np7}
C {lab_pin.sym} 1860 -280 0 0 {name=l65 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1900 -280 0 0 {name=l66 sig_type=std_logic lab=vss}
T {ibsl cascode, one unit} 1820 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -280 0 0 {name=MNR l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -310 0 0 {name=l67 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2320 -250 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -280 0 0 {name=l69 sig_type=std_logic lab=a}
C {lab_pin.sym} 2320 -280 0 0 {name=l70 sig_type=std_logic lab=vss}
T {PMOS reference sink, two units = 5 uA} 2240 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -20 0 0 {name=MNCR l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -50 0 0 {name=l71 sig_type=std_logic lab=cp}
C {lab_pin.sym} 220 10 0 0 {name=l72 sig_type=std_logic lab=nr}
C {lab_pin.sym} 180 -20 0 0 {name=l73 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 -20 0 0 {name=l74 sig_type=std_logic lab=vss}
T {its cascode, two units} 140 30 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 620 -20 0 0 {name=R2 w=0.5e-6 l=64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -50 0 0 {name=l75 sig_type=std_logic lab=ap}
C {lab_pin.sym} 620 10 0 0 {name=l76 sig_type=std_logic lab=cp}
T {rppd 64u/0.5u, about 36 kohm: 5 uA makes 0.18 V, PMOS cascode gate cp below the mirror gate ap} 560 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -20 0 0 {name=MP0 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -50 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 10 0 0 {name=l78 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 1020 -20 0 0 {name=l79 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1060 -20 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {PMOS input mirror, 2 units of 8u/2u at 5 uA: Vsg low enough that cp keeps MNCR saturated at ss 0 C 1.08 V} 980 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -20 0 0 {name=MPC0 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -50 0 0 {name=l81 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 1480 10 0 0 {name=l82 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1440 -20 0 0 {name=l83 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1480 -20 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {PMOS input cascode, 2 units of 4u/0.5u} 1400 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 500 0 0 {name=MP7 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 470 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 530 0 0 {name=l134 sig_type=std_logic lab=pn7}
C {lab_pin.sym} 1860 500 0 0 {name=l135 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1900 500 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {ibdac source, four 8u/2u units = 10 uA, for the trim DAC's 324-finger reference} 1820 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 500 0 0 {name=MPC7 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 0 {name=l137 sig_type=std_logic lab=pn7}
C {lab_pin.sym} 2320 530 0 0 {name=l138 sig_type=std_logic lab=ibdac}
C {lab_pin.sym} 2280 500 0 0 {name=l139 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2320 500 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {ibdac cascode, four 4u/0.5u units} 2240 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 760 0 0 {name=MPV l=2u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 790 0 0 {name=l142 sig_type=std_logic lab=pv}
C {lab_pin.sym} 180 760 0 0 {name=l143 sig_type=std_logic lab=ap}
C {lab_pin.sym} 220 760 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {VCM REPLICA CURRENT: w = 6.4u is 0.8 unit = 2.0 uA (scale w here and in MPCV)} 140 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 760 0 0 {name=MPCV l=0.5u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 730 0 0 {name=l145 sig_type=std_logic lab=pv}
C {lab_pin.sym} 640 790 0 0 {name=l146 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 600 760 0 0 {name=l147 sig_type=std_logic lab=cp}
C {lab_pin.sym} 640 760 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {VCM REPLICA CURRENT: cascode, 0.8 unit} 560 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 760 0 0 {name=MPL l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 730 0 0 {name=l149 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 790 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 760 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 760 0 0 {name=l152 sig_type=std_logic lab=vcm}
T {VCM REPLICA LOAD: a copy of a stage's PMOS diode load (8u/0.5u, 4 fingers) at its 2.0 uA, own n-well on vcm} 980 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 760 0 0 {name=MNPD1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 730 0 0 {name=l153 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1480 790 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 760 0 0 {name=l155 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1480 760 0 0 {name=l156 sig_type=std_logic lab=vss}
T {pd: takes iref (and so a, all NMOS gates) to vss; 10 uA at a few mV; L=0.5u for low leakage off} 1400 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 760 0 0 {name=MNPD2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 730 0 0 {name=l157 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1900 790 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 760 0 0 {name=l159 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1900 760 0 0 {name=l160 sig_type=std_logic lab=vss}
T {pd: holds vcm at vss (otherwise only leakage would set it)} 1820 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 760 0 0 {name=MPPD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 730 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 790 0 0 {name=l162 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2280 760 0 0 {name=l163 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2320 760 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {pd: takes ap (and through R2 cp, all PMOS gates) to vdd} 2240 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1020 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 990 0 0 {name=l165 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 220 1050 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1020 0 0 {name=l167 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 1020 0 0 {name=l168 sig_type=std_logic lab=vss}
T {pd inverter for MPPD, minimum size, no static current} 140 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1020 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 990 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1050 0 0 {name=l170 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 600 1020 0 0 {name=l171 sig_type=std_logic lab=pd}
C {lab_pin.sym} 640 1020 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {pd inverter, minimum size} 560 1070 0 0 0.15 0.15 {}
