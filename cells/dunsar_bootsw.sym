v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist dunsar_bootsw"
template="name=x1 spiceprefix=X"}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 30 40 30 {}
L 4 -40 -20 -40 30 {}
L 4 40 -20 40 30 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=en dir=in}
B 5 -22.5 47.5 -17.5 52.5 {name=vdd dir=inout}
B 5 17.5 47.5 22.5 52.5 {name=vss dir=inout}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -20 {}
L 4 -20 30 -20 50 {}
L 4 20 30 20 50 {}
T {@name} -35 -15 0 0 0.2 0.2 {}
T {bootsw} -35 5 0 0 0.2 0.2 {}
