v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist dunsar_bitcell"
template="name=x1 spiceprefix=X"}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=ip dir=in}
L 4 -60 -40 -40 -40 {}
T {ip} -37 -46 0 0 0.12 0.12 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=in dir=in}
L 4 -60 -20 -40 -20 {}
T {in} -37 -26 0 0 0.12 0.12 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=arm dir=in}
L 4 -60 0 -40 0 {}
T {arm} -37 -6 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=clr dir=in}
L 4 -60 20 -40 20 {}
T {clr} -37 14 0 0 0.12 0.12 {}
B 5 -62.5 37.5 -57.5 42.5 {name=cal dir=in}
L 4 -60 40 -40 40 {}
T {cal} -37 34 0 0 0.12 0.12 {}
B 5 57.5 -42.5 62.5 -37.5 {name=bp dir=out}
L 4 40 -40 60 -40 {}
T {bp} 37 -46 0 1 0.12 0.12 {}
B 5 57.5 -22.5 62.5 -17.5 {name=bn dir=out}
L 4 40 -20 60 -20 {}
T {bn} 37 -26 0 1 0.12 0.12 {}
B 5 57.5 -2.5 62.5 2.5 {name=d dir=out}
L 4 40 0 60 0 {}
T {d} 37 -6 0 1 0.12 0.12 {}
B 5 57.5 17.5 62.5 22.5 {name=v dir=out}
L 4 40 20 60 20 {}
T {v} 37 14 0 1 0.12 0.12 {}
B 5 57.5 37.5 62.5 42.5 {name=wt dir=out}
L 4 40 40 60 40 {}
T {wt} 37 34 0 1 0.12 0.12 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {@name} -40 -78 0 0 0.2 0.2 {}
T {dunsar_bitcell} -40 64 0 0 0.15 0.15 {}
