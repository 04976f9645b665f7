v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 70 {}
T {@symname} -60 75 0 0 0.25 0.25 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -102.5 8.5 -97.5 12.5 {name=vss dir=inout}
L 4 -100 10 -80 10 {}
T {vss} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 28.5 -97.5 32.5 {name=rsum dir=in}
L 4 -100 30 -80 30 {}
T {rsum} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 48.5 -97.5 52.5 {name=rssi dir=out}
L 4 -100 50 -80 50 {}
T {rssi} -75 44 0 0 0.15 0.15 {}
