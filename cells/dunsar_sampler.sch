v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dunsar_sampler: a bootstrapped switch per side onto the CDAC top plates, tracking while clk = 1;} -400 -500 0 0 0.3 0.3 {}
T {cross-coupled dummies (the main switch's size, gate at vss) from the other input cancel the hold feedthrough.} -400 -470 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=vinp}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=vinn}
C {devices/opin.sym} -600 -320 0 0 {name=p3 lab=topp}
C {devices/opin.sym} -600 -280 0 0 {name=p4 lab=topn}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=clk}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=vss}
C {dunsar_bootsw.sym} 0 -300 0 0 {name=swp}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l1 lab=vinp}
C {devices/lab_pin.sym} 60 -300 0 0 {name=l2 lab=topp}
C {devices/lab_pin.sym} 0 -360 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l5 lab=vss}
T {P side: vinp -> topp} 100 -320 0 0 0.2 0.2 {}
C {dunsar_bootsw.sym} 0 -100 0 0 {name=swn}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l6 lab=vinn}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l7 lab=topn}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l8 lab=clk}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l10 lab=vss}
T {N side: vinn -> topn} 100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MDP L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l11 lab=vinn}
C {devices/lab_pin.sym} -20 100 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 130 0 0 {name=l13 lab=topp}
C {devices/lab_pin.sym} 20 100 0 0 {name=l14 lab=vss}
T {dummy: same W 20 / 4 fingers as the main switch, so its drain-source capacitance from vinn equals the main's from vinp} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MDN L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l15 lab=vinp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 20 280 0 0 {name=l17 lab=topn}
C {devices/lab_pin.sym} 20 250 0 0 {name=l18 lab=vss}
T {dummy of the N side, from vinp} 60 230 0 0 0.2 0.2 {}
