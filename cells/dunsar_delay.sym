v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist dunsar_delay"
template="name=x1 spiceprefix=X"}
V {}
S {}
E {}
L 4 -30 -20 30 -20 {}
L 4 -30 20 30 20 {}
L 4 -30 -20 -30 20 {}
L 4 30 -20 30 20 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=a dir=in}
L 4 -50 0 -30 0 {}
T {a} -27 -6 0 0 0.12 0.12 {}
B 5 47.5 -2.5 52.5 2.5 {name=y dir=out}
L 4 30 0 50 0 {}
T {y} 27 -6 0 1 0.12 0.12 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
L 4 0 20 0 40 {}
T {@name} -30 -38 0 0 0.2 0.2 {}
T {dunsar_delay} -30 24 0 0 0.15 0.15 {}
