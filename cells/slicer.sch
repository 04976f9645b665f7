v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slicer} 0 -200 0 0 0.4 0.4 {}
T {Slicer: PMOS pair (tail 5 uA mirrored 2:1 from the local diode on ib), NMOS mirror load, NMOS gain stage (2.5 uA PMOS load from ib) to a rail-to-rail x, two inverters.} 0 -160 0 0 0.2 0.2 {}
T {dout = 1 when ip > in (o low, x high). pd = 1: ib to vdd, tail, dm, o and x to vss, dout low; no node left floating.} 0 -140 0 0 0.2 0.2 {}
T {Current from vdd: 2.5 uA reference + 5 uA tail + 2.5 uA gain stage half the time + inverter switching.} 0 -120 0 0 0.2 0.2 {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p3 lab=ip}
C {ipin.sym} -300 220 0 0 {name=p4 lab=in}
C {iopin.sym} -300 260 0 0 {name=p5 lab=ib}
C {ipin.sym} -300 300 0 0 {name=p6 lab=pd}
C {opin.sym} -300 340 0 0 {name=p7 lab=dout}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 120 0 0 {name=MB l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 240 120 0 1 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 280 90 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 120 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {local diode: the bias block pulls 2.5 uA out of ib; L 2 for mirror accuracy} 320 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 120 0 0 {name=MT l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 150 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 120 0 1 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 740 90 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 120 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail: same finger as MB, 4 against 2: 5 uA} 780 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 120 0 0 {name=M1 l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 150 0 0 {name=l9 sig_type=std_logic lab=o}
C {lab_pin.sym} 1160 120 0 1 {name=l10 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1200 90 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1200 120 0 0 {name=l12 sig_type=std_logic lab=tail}
T {input ip: WL 0.6 um2: gate cap under 10 fF even in triode (o high), sigma Vth 2.8 mV; n-well on tail for headroom; o falls when ip > in} 1240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 120 0 0 {name=M2 l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 150 0 0 {name=l13 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1620 120 0 1 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 1660 90 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1660 120 0 0 {name=l16 sig_type=std_logic lab=tail}
T {input in: as M1, drives the mirror diode} 1700 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l17 sig_type=std_logic lab=dm}
C {lab_pin.sym} 240 320 0 1 {name=l18 sig_type=std_logic lab=dm}
C {lab_pin.sym} 280 350 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 320 0 0 {name=l20 sig_type=std_logic lab=vss}
T {mirror diode: L 1 for matching, Vgs about 0.45 V} 320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l21 sig_type=std_logic lab=o}
C {lab_pin.sym} 700 320 0 1 {name=l22 sig_type=std_logic lab=dm}
C {lab_pin.sym} 740 350 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 320 0 0 {name=l24 sig_type=std_logic lab=vss}
T {mirror output: o falls with 5 uA as it rises with 5 uA} 780 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 320 0 0 {name=MC l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 290 0 0 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 1160 320 0 1 {name=l26 sig_type=std_logic lab=o}
C {lab_pin.sym} 1200 350 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 320 0 0 {name=l28 sig_type=std_logic lab=vss}
T {gain stage: o swings 0 to only about in + Vsg; this NMOS, off at o low, gives x rail to rail; W/L 3.3 switches near Vth, low on o} 1240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 320 0 0 {name=ML l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 350 0 0 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 1620 320 0 1 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1660 290 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 320 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {gain-stage load: same as MB, 2.5 uA, pulls x to vdd with no current when MC is off} 1700 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 550 0 0 {name=l33 sig_type=std_logic lab=ob}
C {lab_pin.sym} 240 520 0 1 {name=l34 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 490 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 520 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {inverter 1: small input on x, drives inverter 2} 320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l37 sig_type=std_logic lab=ob}
C {lab_pin.sym} 700 520 0 1 {name=l38 sig_type=std_logic lab=x}
C {lab_pin.sym} 740 550 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=l40 sig_type=std_logic lab=vss}
T {inverter 1 n} 780 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 520 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 550 0 0 {name=l41 sig_type=std_logic lab=dout}
C {lab_pin.sym} 1160 520 0 1 {name=l42 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1200 490 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 520 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {inverter 2: drives sg13g2_inv_1 and 10 fF in under 0.3 ns} 1240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 520 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 490 0 0 {name=l45 sig_type=std_logic lab=dout}
C {lab_pin.sym} 1620 520 0 1 {name=l46 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1660 550 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 520 0 0 {name=l48 sig_type=std_logic lab=vss}
T {inverter 2 n} 1700 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 720 0 0 {name=MPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l49 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 240 720 0 1 {name=l50 sig_type=std_logic lab=pd}
C {lab_pin.sym} 280 690 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 720 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {pd inverter for the p switch} 320 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=MPN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 0 {name=l53 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 700 720 0 1 {name=l54 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 750 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 720 0 0 {name=l56 sig_type=std_logic lab=vss}
T {pd inverter n} 780 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 720 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 690 0 0 {name=l57 sig_type=std_logic lab=o}
C {lab_pin.sym} 1160 720 0 1 {name=l58 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1200 750 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 720 0 0 {name=l60 sig_type=std_logic lab=vss}
T {pd: o low, MC off, no floating o} 1240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 720 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 690 0 0 {name=l61 sig_type=std_logic lab=x}
C {lab_pin.sym} 1620 720 0 1 {name=l62 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1660 750 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 720 0 0 {name=l64 sig_type=std_logic lab=vss}
T {pd: x low (ML is off), so dout low} 1700 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 920 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 890 0 0 {name=l65 sig_type=std_logic lab=dm}
C {lab_pin.sym} 240 920 0 1 {name=l66 sig_type=std_logic lab=pd}
C {lab_pin.sym} 280 950 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 920 0 0 {name=l68 sig_type=std_logic lab=vss}
T {pd: mirror gate low, no floating dm} 320 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 920 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 890 0 0 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 920 0 1 {name=l70 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 950 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 920 0 0 {name=l72 sig_type=std_logic lab=vss}
T {pd: tail low, the pair is off} 780 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 920 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 950 0 0 {name=l73 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1160 920 0 1 {name=l74 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1200 890 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 920 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {pd: ib to vdd, tail source off} 1240 880 0 0 0.2 0.2 {}
