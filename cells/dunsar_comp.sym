v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist dunsar_comp"
template="name=x1 spiceprefix=X"}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -70 80 -70 {}
L 4 60 -50 80 -50 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=inp dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=inn dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=clk dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=biasn dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=biasp dir=in}
B 5 77.5 -72.5 82.5 -67.5 {name=outp dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=outn dir=out}
B 5 -82.5 47.5 -77.5 52.5 {name=trim[5:0] dir=in}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@name} -55 -85 0 0 0.2 0.2 {}
T {dunsar_comp} -55 70 0 0 0.2 0.2 {}
T {inp} -55 -77 0 0 0.15 0.15 {}
T {inn} -55 -57 0 0 0.15 0.15 {}
T {clk} -55 -17 0 0 0.15 0.15 {}
T {biasn} -55 3 0 0 0.15 0.15 {}
T {biasp} -55 23 0 0 0.15 0.15 {}
T {outp} 25 -77 0 0 0.15 0.15 {}
T {outn} 25 -57 0 0 0.15 0.15 {}
T {trim[5:0]} -55 43 0 0 0.15 0.15 {}
