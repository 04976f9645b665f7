v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 370 {}
T {@symname} -60 375 0 0 0.25 0.25 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -102.5 8.5 -97.5 12.5 {name=vdd dir=inout}
L 4 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 28.5 -97.5 32.5 {name=vss dir=inout}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 48.5 -97.5 52.5 {name=op1 dir=inout}
L 4 -100 50 -80 50 {}
T {op1} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 68.5 -97.5 72.5 {name=on1 dir=inout}
L 4 -100 70 -80 70 {}
T {on1} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 88.5 -97.5 92.5 {name=t6 dir=in}
L 4 -100 90 -80 90 {}
T {t6} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 108.5 -97.5 112.5 {name=t5 dir=in}
L 4 -100 110 -80 110 {}
T {t5} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 128.5 -97.5 132.5 {name=t4 dir=in}
L 4 -100 130 -80 130 {}
T {t4} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 148.5 -97.5 152.5 {name=t3 dir=in}
L 4 -100 150 -80 150 {}
T {t3} -75 144 0 0 0.15 0.15 {}
B 5 -102.5 168.5 -97.5 172.5 {name=t2 dir=in}
L 4 -100 170 -80 170 {}
T {t2} -75 164 0 0 0.15 0.15 {}
B 5 -102.5 188.5 -97.5 192.5 {name=t1 dir=in}
L 4 -100 190 -80 190 {}
T {t1} -75 184 0 0 0.15 0.15 {}
B 5 -102.5 208.5 -97.5 212.5 {name=t0 dir=in}
L 4 -100 210 -80 210 {}
T {t0} -75 204 0 0 0.15 0.15 {}
B 5 -102.5 228.5 -97.5 232.5 {name=b3 dir=in}
L 4 -100 230 -80 230 {}
T {b3} -75 224 0 0 0.15 0.15 {}
B 5 -102.5 248.5 -97.5 252.5 {name=b2 dir=in}
L 4 -100 250 -80 250 {}
T {b2} -75 244 0 0 0.15 0.15 {}
B 5 -102.5 268.5 -97.5 272.5 {name=b1 dir=in}
L 4 -100 270 -80 270 {}
T {b1} -75 264 0 0 0.15 0.15 {}
B 5 -102.5 288.5 -97.5 292.5 {name=b0 dir=in}
L 4 -100 290 -80 290 {}
T {b0} -75 284 0 0 0.15 0.15 {}
B 5 -102.5 308.5 -97.5 312.5 {name=cal dir=in}
L 4 -100 310 -80 310 {}
T {cal} -75 304 0 0 0.15 0.15 {}
B 5 -102.5 328.5 -97.5 332.5 {name=kick dir=in}
L 4 -100 330 -80 330 {}
T {kick} -75 324 0 0 0.15 0.15 {}
B 5 -102.5 348.5 -97.5 352.5 {name=ib dir=inout}
L 4 -100 350 -80 350 {}
T {ib} -75 344 0 0 0.15 0.15 {}
