v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 80 {}
T {@symname} -40 85 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
L 4 80 0 100 0 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 4 80 20 100 20 {}
T {vss} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ip dir=in}
L 4 -100 0 -80 0 {}
T {ip} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=in dir=in}
L 4 -100 20 -80 20 {}
T {in} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
L 4 -100 40 -80 40 {}
T {clk} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=cal dir=in}
L 4 -100 60 -80 60 {}
T {cal} -75 54 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=q dir=out}
L 4 80 40 100 40 {}
T {q} 75 34 0 1 0.2 0.2 {}
