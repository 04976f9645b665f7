v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 90 {}
T {@symname} -60 95 0 0 0.25 0.25 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -102.5 8.5 -97.5 12.5 {name=vdd dir=inout}
L 4 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 28.5 -97.5 32.5 {name=vss dir=inout}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 48.5 -97.5 52.5 {name=in dir=inout}
L 4 -100 50 -80 50 {}
T {in} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 68.5 -97.5 72.5 {name=out dir=out}
L 4 -100 70 -80 70 {}
T {out} -75 64 0 0 0.15 0.15 {}
