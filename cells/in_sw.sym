v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 190 {}
T {@symname} -60 90 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 4 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=inp dir=in}
L 4 -100 50 -80 50 {}
T {inp} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=inn dir=in}
L 4 -100 70 -80 70 {}
T {inn} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vcm dir=in}
L 4 -100 90 -80 90 {}
T {vcm} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=cal dir=in}
L 4 -100 110 -80 110 {}
T {cal} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=calb dir=in}
L 4 -100 130 -80 130 {}
T {calb} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=ip dir=out}
L 4 -100 150 -80 150 {}
T {ip} -75 144 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=in dir=out}
L 4 -100 170 -80 170 {}
T {in} -75 164 0 0 0.15 0.15 {}
