v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp_sa} 0 -200 0 0 0.4 0.4 {}
T {StrongARM comparator, PMOS inputs (inputs 0.28-0.5 V), inverters then a NAND set-reset latch.} 0 -160 0 0 0.2 0.2 {}
T {clk low: tail off, x1 x2 o1 o2 reset to 0, latch holds q. clk rising: evaluates; q = 1 when ip > in.} 0 -140 0 0 0.2 0.2 {}
T {No static current with clk idle at either level (decided latch draws none).} 0 -120 0 0 0.2 0.2 {}
T {Offset: input pair sigma about 2.2 mV; input capacitance lowest with clk idle low.} 0 -100 0 0 0.2 0.2 {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p3 lab=ip}
C {ipin.sym} -300 220 0 0 {name=p4 lab=in}
C {ipin.sym} -300 260 0 0 {name=p5 lab=clk}
C {opin.sym} -300 300 0 0 {name=p6 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 120 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 240 120 0 1 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 90 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 120 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {clock inverter: evaluate while clk is high} 320 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 90 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 700 120 0 1 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 120 0 0 {name=l8 sig_type=std_logic lab=vss}
T {clock inverter, n half of the p width} 780 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 120 0 0 {name=MT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 150 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1160 120 0 1 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1200 90 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 120 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {tail switch: narrow, so the pair integrates slowly at low overdrive (gain before the latch)} 1240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 120 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 150 0 0 {name=l13 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1620 120 0 1 {name=l14 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1660 90 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1660 120 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {input: WL 2 um2, sigma(Vth) 1.6 mV each; W/L 8 for gm/ID near weak inversion} 1700 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 320 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 350 0 0 {name=l17 sig_type=std_logic lab=x2}
C {lab_pin.sym} 240 320 0 1 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 290 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 320 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {input: same as M1} 320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 0 {name=l21 sig_type=std_logic lab=o1}
C {lab_pin.sym} 700 320 0 1 {name=l22 sig_type=std_logic lab=o2}
C {lab_pin.sym} 740 290 0 0 {name=l23 sig_type=std_logic lab=x1}
C {lab_pin.sym} 740 320 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {p latch: WL 1 um2 (2.2 mV), divided by the pair gain} 780 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 320 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 350 0 0 {name=l25 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1160 320 0 1 {name=l26 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1200 290 0 0 {name=l27 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1200 320 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {p latch: same as M3} 1240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 320 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 290 0 0 {name=l29 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1620 320 0 1 {name=l30 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1660 350 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 320 0 0 {name=l32 sig_type=std_logic lab=vss}
T {n latch: WL 2 um2 (2.8 mV), the largest offset term after the pair} 1700 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l33 sig_type=std_logic lab=o2}
C {lab_pin.sym} 240 520 0 1 {name=l34 sig_type=std_logic lab=o1}
C {lab_pin.sym} 280 550 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l36 sig_type=std_logic lab=vss}
T {n latch: same as M5} 320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l37 sig_type=std_logic lab=x1}
C {lab_pin.sym} 700 520 0 1 {name=l38 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 740 550 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=l40 sig_type=std_logic lab=vss}
T {reset x1 to 0 while clk low: small, fast enough} 780 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 520 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l41 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1160 520 0 1 {name=l42 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1200 550 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 520 0 0 {name=l44 sig_type=std_logic lab=vss}
T {reset x2 to 0 while clk low} 1240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 520 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 490 0 0 {name=l45 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1620 520 0 1 {name=l46 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1660 550 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 520 0 0 {name=l48 sig_type=std_logic lab=vss}
T {reset o1 to 0: SR latch holds} 1700 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 720 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 0 {name=l49 sig_type=std_logic lab=o2}
C {lab_pin.sym} 240 720 0 1 {name=l50 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 280 750 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 720 0 0 {name=l52 sig_type=std_logic lab=vss}
T {reset o2 to 0: SR latch holds} 320 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 720 0 0 {name=MI1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l53 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 700 720 0 1 {name=l54 sig_type=std_logic lab=o1}
C {lab_pin.sym} 740 690 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 720 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {buffer o1: a fixed load whose state is known at every reset} 780 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 720 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 690 0 0 {name=l57 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 1160 720 0 1 {name=l58 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1200 750 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 720 0 0 {name=l60 sig_type=std_logic lab=vss}
T {buffer o1: a NAND input straight on o1 kept the last q as an offset} 1240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 720 0 0 {name=MI2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 750 0 0 {name=l61 sig_type=std_logic lab=o2b}
C {lab_pin.sym} 1620 720 0 1 {name=l62 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1660 690 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 720 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {buffer o2: same as o1, so both sides load alike} 1700 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 920 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 890 0 0 {name=l65 sig_type=std_logic lab=o2b}
C {lab_pin.sym} 240 920 0 1 {name=l66 sig_type=std_logic lab=o2}
C {lab_pin.sym} 280 950 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 920 0 0 {name=l68 sig_type=std_logic lab=vss}
T {buffer o2} 320 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 920 0 0 {name=MAP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 950 0 0 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 700 920 0 1 {name=l70 sig_type=std_logic lab=o2b}
C {lab_pin.sym} 740 890 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 920 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {NAND q = nand(o2b, qb): o2b low (ip > in) sets q} 780 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 920 0 0 {name=MAP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 950 0 0 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 1160 920 0 1 {name=l74 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1200 890 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 920 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {NAND q: feedback from qb; 1u p for q's 5 fF} 1240 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 920 0 0 {name=MAN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 890 0 0 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 920 0 1 {name=l78 sig_type=std_logic lab=o2b}
C {lab_pin.sym} 1660 950 0 0 {name=l79 sig_type=std_logic lab=na}
C {lab_pin.sym} 1660 920 0 0 {name=l80 sig_type=std_logic lab=vss}
T {NAND q: series n, twice the inverter n width} 1700 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1120 0 0 {name=MAN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1090 0 0 {name=l81 sig_type=std_logic lab=na}
C {lab_pin.sym} 240 1120 0 1 {name=l82 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 1150 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1120 0 0 {name=l84 sig_type=std_logic lab=vss}
T {NAND q series n} 320 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1120 0 0 {name=MBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1150 0 0 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 700 1120 0 1 {name=l86 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 740 1090 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1120 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {NAND qb = nand(o1b, q): o1b low (ip < in) resets q} 780 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1120 0 0 {name=MBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1150 0 0 {name=l89 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1160 1120 0 1 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 1200 1090 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1120 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {NAND qb: feedback from q} 1240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1120 0 0 {name=MBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1090 0 0 {name=l93 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 1120 0 1 {name=l94 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 1660 1150 0 0 {name=l95 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1660 1120 0 0 {name=l96 sig_type=std_logic lab=vss}
T {NAND qb series n} 1700 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=MBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 0 {name=l97 sig_type=std_logic lab=nb}
C {lab_pin.sym} 240 1320 0 1 {name=l98 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 1350 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1320 0 0 {name=l100 sig_type=std_logic lab=vss}
T {NAND qb series n} 320 1280 0 0 0.2 0.2 {}
