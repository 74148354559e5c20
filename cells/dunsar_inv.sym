v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist dunsar_inv"
template="name=x1 spiceprefix=X"}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
T {@name} 5 -30 0 0 0.2 0.2 {}
