v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 270 {}
T {@symname} -60 190 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 4 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=iref dir=in}
L 4 -100 50 -80 50 {}
T {iref} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=pd dir=in}
L 4 -100 70 -80 70 {}
T {pd} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=ibp1 dir=out}
L 4 -100 90 -80 90 {}
T {ibp1} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=ibp2 dir=out}
L 4 -100 110 -80 110 {}
T {ibp2} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=ibp3 dir=out}
L 4 -100 130 -80 130 {}
T {ibp3} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=ibp4 dir=out}
L 4 -100 150 -80 150 {}
T {ibp4} -75 144 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=ibp5 dir=out}
L 4 -100 170 -80 170 {}
T {ibp5} -75 164 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=ibp6 dir=out}
L 4 -100 190 -80 190 {}
T {ibp6} -75 184 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=ibdac dir=out}
L 4 -100 210 -80 210 {}
T {ibdac} -75 204 0 0 0.15 0.15 {}
B 5 -102.5 227.5 -97.5 232.5 {name=ibsl dir=out}
L 4 -100 230 -80 230 {}
T {ibsl} -75 224 0 0 0.15 0.15 {}
B 5 -102.5 247.5 -97.5 252.5 {name=vcm dir=out}
L 4 -100 250 -80 250 {}
T {vcm} -75 244 0 0 0.15 0.15 {}
