v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist dunsar_sampler"
template="name=x1 spiceprefix=X"}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vinp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=vinn dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=topp dir=out}
B 5 57.5 17.5 62.5 22.5 {name=topn dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=clk dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=vdd dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -60 0 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
T {@name} -35 -35 0 0 0.2 0.2 {}
T {sampler} -35 -5 0 0 0.2 0.2 {}
