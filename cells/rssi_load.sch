v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 40 0 0 {name=p_rsum lab=rsum}
C {opin.sym} -400 80 0 0 {name=p_rssi lab=rssi}
T {rssi_load: the summing resistor RL from rsum to vss, then two RC sections to rssi, which drives an ADC input (1 pF and 1 Mohm).} -400 -300 0 0 0.25 0.25 {}
T {rsum is a current output, so RL is the ladder's source resistance and the ADC's 1 pF, through R2, is the second section's capacitor: a MIM beside it would slow the settling past 2 us. rppd and MIM throughout: rppd spreads 10 %, rhigh drifts -2300 ppm/K.} -400 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RL w=0.5e-6 l=67.5e-6 model=rppd body=vss spiceprefix=X b=14 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=rsum}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {summing resistor, about 520 kohm: about 11 mV/dB with a third of the detector current, so that the slope keeps 9 mV/dB at ff 85 C; rsum below 0.85 V at the top at 1.08 V} 60 -40 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=0.5e-6 l=19.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=rsum}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=a}
T {first section, 10 kohm: keeps C1 off the mirror's output node} 460 -40 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C1 model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 400 330 0 0 {name=l6 sig_type=std_logic lab=vss}
T {0.54 pF: with RL the dominant pole, kept near its 0.55 us at tt as RL rose, so that a 20 dB step settles within 1 dB in 2 us} 460 260 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2 w=0.5e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 800 30 0 0 {name=l8 sig_type=std_logic lab=rssi}
T {second section, 130 kohm into the ADC's 1 pF; its 1 Mohm divides rssi from rsum by 0.88} 860 -40 0 0 0.16 0.16 {}
