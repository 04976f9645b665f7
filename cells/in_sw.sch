v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=cal}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=calb}
C {opin.sym} -400 -520 0 0 {name=p8 lab=ip}
C {opin.sym} -400 -480 0 0 {name=p9 lab=in}
T {in_sw: series transmission gates on when cal = 0, shunt gates to vcm on when cal = 1.} -400 -400 0 0 0.2 0.2 {}
T {Both sides identical (matched Ron and charge injection, which cancels differentially).} -400 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -800 0 0 {name=MNS1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -830 0 0 {name=l1 sig_type=std_logic lab=ip}
C {lab_pin.sym} 220 -770 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 180 -800 0 0 {name=l3 sig_type=std_logic lab=calb}
C {lab_pin.sym} 220 -800 0 0 {name=l4 sig_type=std_logic lab=vss}
T {series inp-ip, 8u/0.13u: carries most of the current at 0.3-0.5 V; Ron < 1.6 kohm at ss 0 C 1.08 V 0.5 V} 140 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -800 0 0 {name=MPS1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -830 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 -770 0 0 {name=l6 sig_type=std_logic lab=ip}
C {lab_pin.sym} 600 -800 0 0 {name=l7 sig_type=std_logic lab=cal}
C {lab_pin.sym} 640 -800 0 0 {name=l8 sig_type=std_logic lab=ip}
T {series inp-ip, 24u/0.13u, n-well on ip (no body effect): helps at 0.5 V where the NMOS fades} 560 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -800 0 0 {name=MNS2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -830 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 -770 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 -800 0 0 {name=l11 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1060 -800 0 0 {name=l12 sig_type=std_logic lab=vss}
T {series inn-in, 8u/0.13u: carries most of the current at 0.3-0.5 V; Ron < 1.6 kohm at ss 0 C 1.08 V 0.5 V} 980 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -800 0 0 {name=MPS2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -830 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1480 -770 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 1440 -800 0 0 {name=l15 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1480 -800 0 0 {name=l16 sig_type=std_logic lab=in}
T {series inn-in, 24u/0.13u, n-well on in (no body effect): helps at 0.5 V where the NMOS fades} 1400 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -800 0 0 {name=MNH3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -830 0 0 {name=l17 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1900 -770 0 0 {name=l18 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1860 -800 0 0 {name=l19 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1900 -800 0 0 {name=l20 sig_type=std_logic lab=vss}
T {shunt ip-vcm in cal: only settles the isolated pair gates (tens of fF)} 1820 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -800 0 0 {name=MPH3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -830 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2320 -770 0 0 {name=l22 sig_type=std_logic lab=ip}
C {lab_pin.sym} 2280 -800 0 0 {name=l23 sig_type=std_logic lab=calb}
C {lab_pin.sym} 2320 -800 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {shunt ip-vcm, PMOS half of the gate, well on vdd} 2240 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -540 0 0 {name=MNH4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -570 0 0 {name=l25 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -510 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 180 -540 0 0 {name=l27 sig_type=std_logic lab=cal}
C {lab_pin.sym} 220 -540 0 0 {name=l28 sig_type=std_logic lab=vss}
T {shunt in-vcm in cal: only settles the isolated pair gates (tens of fF)} 140 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -540 0 0 {name=MPH4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -570 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 640 -510 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 600 -540 0 0 {name=l31 sig_type=std_logic lab=calb}
C {lab_pin.sym} 640 -540 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {shunt in-vcm, PMOS half of the gate, well on vdd} 560 -490 0 0 0.15 0.15 {}
