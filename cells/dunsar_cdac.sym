v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist dunsar_cdac"
template="name=x1 spiceprefix=X"}
V {}
S {}
E {}
L 4 -60 -200 60 -200 {}
L 4 -60 200 60 200 {}
L 4 -60 -200 -60 200 {}
L 4 60 -200 60 200 {}
B 5 77.5 -42.5 82.5 -37.5 {name=topp dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=topn dir=inout}
B 5 -82.5 -182.5 -77.5 -177.5 {name=bp[7] dir=in}
B 5 -82.5 -162.5 -77.5 -157.5 {name=bp[6] dir=in}
B 5 -82.5 -142.5 -77.5 -137.5 {name=bp[5] dir=in}
B 5 -82.5 -122.5 -77.5 -117.5 {name=bp[4] dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=bp[3] dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=bp[2] dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=bp[1] dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=bp[0] dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=bn[7] dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=bn[6] dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=bn[5] dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=bn[4] dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=bn[3] dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=bn[2] dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=bn[1] dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=bn[0] dir=in}
B 5 -42.5 217.5 -37.5 222.5 {name=vref dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vdd dir=inout}
B 5 37.5 217.5 42.5 222.5 {name=vss dir=inout}
T {@name} -55 -195 0 0 0.2 0.2 {}
T {cdac} -20 -10 0 0 0.3 0.3 {}
