v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp_sa} 0 -200 0 0 0.4 0.4 {}
T {StrongARM comparator, PMOS inputs (inputs 0.28-0.5 V), inverters then a NAND set-reset latch, read through a calibration-only RC low-pass.} 0 -160 0 0 0.2 0.2 {}
T {clk low: tail off, x1 x2 o1 o2 reset to 0, latch holds q. clk rising: evaluates; q = 1 when ip > in (fp > fn).} 0 -140 0 0 0.2 0.2 {}
T {cal high: ip/in reach fp/fn through 200 kohm each, fp-fn held by 0.5 pF (tau 200 ns differential). The filter is equalised once the latch has decided and released about 25 ns after clk falls (an RC delay on clkb), once the chain has left the saturated trial.} 0 -60 0 0 0.2 0.2 {}
T {cal low: the switches isolate ip/in (only their junctions load the chain) and fp, fn are held at vss.} 0 -40 0 0 0.2 0.2 {}
T {No static current with clk idle at either level (decided latch draws none).} 0 -120 0 0 0.2 0.2 {}
T {Offset: input pair sigma about 2.2 mV; input capacitance lowest with clk idle low.} 0 -100 0 0 0.2 0.2 {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p3 lab=ip}
C {ipin.sym} -300 220 0 0 {name=p4 lab=in}
C {ipin.sym} -300 260 0 0 {name=p5 lab=clk}
C {ipin.sym} -300 280 0 0 {name=p7 lab=cal}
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
C {lab_pin.sym} 1620 120 0 1 {name=l14 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1660 90 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1660 120 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {input: WL 2 um2, sigma(Vth) 1.6 mV each; W/L 8 for gm/ID near weak inversion} 1700 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 320 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 350 0 0 {name=l17 sig_type=std_logic lab=x2}
C {lab_pin.sym} 240 320 0 1 {name=l18 sig_type=std_logic lab=fn}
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
T {calibration-only low-pass and its equaliser} 0 1480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1600 0 0 {name=MCIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1630 0 0 {name=l101 sig_type=std_logic lab=calb}
C {lab_pin.sym} 240 1600 0 1 {name=l102 sig_type=std_logic lab=cal}
C {lab_pin.sym} 280 1570 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1600 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {cal inverter: calb for the switches} 320 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MCIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 0 {name=l105 sig_type=std_logic lab=calb}
C {lab_pin.sym} 700 1600 0 1 {name=l106 sig_type=std_logic lab=cal}
C {lab_pin.sym} 740 1630 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1600 0 0 {name=l108 sig_type=std_logic lab=vss}
T {cal inverter} 780 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1600 0 0 {name=MSPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l109 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1160 1600 0 1 {name=l110 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1200 1630 0 0 {name=l111 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1200 1600 0 0 {name=l112 sig_type=std_logic lab=vss}
T {series switch on the chain side: off, only its junction loads op} 1240 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1600 0 0 {name=MSPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1630 0 0 {name=l113 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1620 1600 0 1 {name=l114 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1660 1570 0 0 {name=l115 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1660 1600 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {series switch, p half: low on-resistance over the 0.3-0.5 V inputs} 1700 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MSNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l117 sig_type=std_logic lab=in}
C {lab_pin.sym} 240 1800 0 1 {name=l118 sig_type=std_logic lab=cal}
C {lab_pin.sym} 280 1830 0 0 {name=l119 sig_type=std_logic lab=sn}
C {lab_pin.sym} 280 1800 0 0 {name=l120 sig_type=std_logic lab=vss}
T {series switch: same as MSPN} 320 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1800 0 0 {name=MSNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1830 0 0 {name=l121 sig_type=std_logic lab=in}
C {lab_pin.sym} 700 1800 0 1 {name=l122 sig_type=std_logic lab=calb}
C {lab_pin.sym} 740 1770 0 0 {name=l123 sig_type=std_logic lab=sn}
C {lab_pin.sym} 740 1800 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {series switch: same as MSPP} 780 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 1800 0 0 {name=RFP w=0.5e-6 l=38.3e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1180 1770 0 0 {name=l125 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1180 1830 0 0 {name=l126 sig_type=std_logic lab=fp}
T {200 kohm: tau with the 0.5 pF; rppd for its 10 % spread, rhigh spreads 25 %} 1240 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 1800 0 0 {name=RFN w=0.5e-6 l=38.3e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1640 1770 0 0 {name=l127 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1640 1830 0 0 {name=l128 sig_type=std_logic lab=fn}
T {200 kohm: same as RFP} 1700 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 2000 0 0 {name=CF1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1970 0 0 {name=l129 sig_type=std_logic lab=fp}
C {lab_pin.sym} 260 2030 0 0 {name=l130 sig_type=std_logic lab=fn}
T {0.25 pF, top plate on fp} 320 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 2000 0 0 {name=CF2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1970 0 0 {name=l131 sig_type=std_logic lab=fn}
C {lab_pin.sym} 720 2030 0 0 {name=l132 sig_type=std_logic lab=fp}
T {0.25 pF, top plate on fn: the halves anti-parallel so both nodes see one bottom plate} 780 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 2000 0 0 {name=MEQ l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l133 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1160 2000 0 1 {name=l134 sig_type=std_logic lab=eq}
C {lab_pin.sym} 1200 2030 0 0 {name=l135 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1200 2000 0 0 {name=l136 sig_type=std_logic lab=vss}
T {equaliser: 1-2 kohm, leaves under 1 % of the decided difference} 1240 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 2000 0 0 {name=MPDP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1970 0 0 {name=l137 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1620 2000 0 1 {name=l138 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1660 2030 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2000 0 0 {name=l140 sig_type=std_logic lab=vss}
T {fp to vss in limiting mode, no node floats} 1700 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2200 0 0 {name=MPDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2170 0 0 {name=l141 sig_type=std_logic lab=fn}
C {lab_pin.sym} 240 2200 0 1 {name=l142 sig_type=std_logic lab=calb}
C {lab_pin.sym} 280 2230 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2200 0 0 {name=l144 sig_type=std_logic lab=vss}
T {fn to vss in limiting mode} 320 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2200 0 0 {name=MEA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2170 0 0 {name=l145 sig_type=std_logic lab=eq}
C {lab_pin.sym} 700 2200 0 1 {name=l146 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 740 2230 0 0 {name=l147 sig_type=std_logic lab=ne}
C {lab_pin.sym} 740 2200 0 0 {name=l148 sig_type=std_logic lab=vss}
T {eq = not(calb or o1b and o2b and (clkdb or clk)): on from the decision until clkdb rises, with cal high} 780 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 2200 0 0 {name=MEA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 0 {name=l149 sig_type=std_logic lab=ne}
C {lab_pin.sym} 1160 2200 0 1 {name=l150 sig_type=std_logic lab=o2b}
C {lab_pin.sym} 1200 2230 0 0 {name=l151 sig_type=std_logic lab=nh}
C {lab_pin.sym} 1200 2200 0 0 {name=l152 sig_type=std_logic lab=vss}
T {eq pull-down, series with MEA1 and the release pair} 1240 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 2200 0 0 {name=MEB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2170 0 0 {name=l153 sig_type=std_logic lab=eq}
C {lab_pin.sym} 1620 2200 0 1 {name=l154 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1660 2230 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2200 0 0 {name=l156 sig_type=std_logic lab=vss}
T {eq low in limiting mode} 1700 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2400 0 0 {name=MEP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2430 0 0 {name=l157 sig_type=std_logic lab=pe}
C {lab_pin.sym} 240 2400 0 1 {name=l158 sig_type=std_logic lab=calb}
C {lab_pin.sym} 280 2370 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2400 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {eq pull-up, series with the pair below} 320 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2400 0 0 {name=MEP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2430 0 0 {name=l161 sig_type=std_logic lab=eq}
C {lab_pin.sym} 700 2400 0 1 {name=l162 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 740 2370 0 0 {name=l163 sig_type=std_logic lab=pe}
C {lab_pin.sym} 740 2400 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {eq pull-up: o1b low (o1 decided high)} 780 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 2400 0 0 {name=MEP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 2430 0 0 {name=l165 sig_type=std_logic lab=eq}
C {lab_pin.sym} 1160 2400 0 1 {name=l166 sig_type=std_logic lab=o2b}
C {lab_pin.sym} 1200 2370 0 0 {name=l167 sig_type=std_logic lab=pe}
C {lab_pin.sym} 1200 2400 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {eq pull-up: o2b low} 1240 2360 0 0 0.2 0.2 {}
T {delayed release of the equaliser} 0 2560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2680 0 0 {name=MEC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2650 0 0 {name=l169 sig_type=std_logic lab=nh}
C {lab_pin.sym} 240 2680 0 1 {name=l170 sig_type=std_logic lab=clkdb}
C {lab_pin.sym} 280 2710 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2680 0 0 {name=l172 sig_type=std_logic lab=vss}
T {eq pull-down once the delayed clock has fallen too} 320 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2680 0 0 {name=MEC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2650 0 0 {name=l173 sig_type=std_logic lab=nh}
C {lab_pin.sym} 700 2680 0 1 {name=l174 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 2710 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2680 0 0 {name=l176 sig_type=std_logic lab=vss}
T {eq pull-down while clk is high: keeps eq low until the decision} 780 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 2680 0 0 {name=MEH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 2710 0 0 {name=l177 sig_type=std_logic lab=ph}
C {lab_pin.sym} 1160 2680 0 1 {name=l178 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1200 2650 0 0 {name=l179 sig_type=std_logic lab=pe}
C {lab_pin.sym} 1200 2680 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {eq pull-up after clk falls, series with MEH2; as MEP2} 1240 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 2680 0 0 {name=MEH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 2710 0 0 {name=l181 sig_type=std_logic lab=eq}
C {lab_pin.sym} 1620 2680 0 1 {name=l182 sig_type=std_logic lab=clkdb}
C {lab_pin.sym} 1660 2650 0 0 {name=l183 sig_type=std_logic lab=ph}
C {lab_pin.sym} 1660 2680 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {holds eq high until clkdb rises, so the decided state outlasts the reset} 1700 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3080 0 0 {name=MD1P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3110 0 0 {name=l185 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 240 3080 0 1 {name=l186 sig_type=std_logic lab=dl}
C {lab_pin.sym} 280 3050 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 3080 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {delay inverter: L 0.5 um trims its crowbar current on the slow RC edge} 320 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3080 0 0 {name=MD1N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3050 0 0 {name=l189 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 700 3080 0 1 {name=l190 sig_type=std_logic lab=dl}
C {lab_pin.sym} 740 3110 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 3080 0 0 {name=l192 sig_type=std_logic lab=vss}
T {delay inverter, n half; threshold near vdd/2} 780 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 3080 0 0 {name=MD2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 3110 0 0 {name=l193 sig_type=std_logic lab=clkdb}
C {lab_pin.sym} 1160 3080 0 1 {name=l194 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 1200 3050 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 3080 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {buffer: sharp clkdb for the AOI} 1240 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 3080 0 0 {name=MD2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 3050 0 0 {name=l197 sig_type=std_logic lab=clkdb}
C {lab_pin.sym} 1620 3080 0 1 {name=l198 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 1660 3110 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 3080 0 0 {name=l200 sig_type=std_logic lab=vss}
T {buffer, n half} 1700 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 2880 0 0 {name=RDL w=0.5e-6 l=38.3e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 260 2850 0 0 {name=l201 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 260 2910 0 0 {name=l202 sig_type=std_logic lab=dl}
T {200 kohm, the filter's own rppd: the delay tracks the filter's tau over the corners} 320 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 2880 0 0 {name=CDL model=cap_cmim w=11.1e-6 l=11.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2850 0 0 {name=l203 sig_type=std_logic lab=dl}
C {lab_pin.sym} 720 2910 0 0 {name=l204 sig_type=std_logic lab=vss}
T {0.18 pF: 0.69 RC puts the release 25 ns after clk falls at typical}  780 2840 0 0 0.2 0.2 {}
