v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist dunsar_nand2"
template="name=x1 spiceprefix=X"}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 -30 30 30 30 {}
L 4 -30 -30 -30 30 {}
L 4 30 -30 30 30 {}
B 5 -52.5 -12.5 -47.5 -7.5 {name=a dir=in}
L 4 -50 -10 -30 -10 {}
T {a} -27 -16 0 0 0.12 0.12 {}
B 5 -52.5 7.5 -47.5 12.5 {name=b dir=in}
L 4 -50 10 -30 10 {}
T {b} -27 4 0 0 0.12 0.12 {}
B 5 47.5 -12.5 52.5 -7.5 {name=y dir=out}
L 4 30 -10 50 -10 {}
T {y} 27 -16 0 1 0.12 0.12 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
L 4 0 -50 0 -30 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 0 30 0 50 {}
T {@name} -30 -48 0 0 0.2 0.2 {}
T {dunsar_nand2} -30 34 0 0 0.15 0.15 {}
