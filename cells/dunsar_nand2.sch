v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=b}
C {devices/opin.sym} -300 -20 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=vss}
T {dunsar_nand2: y = not (a and b) (ports a b y vdd vss)} -300 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 lab=y}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l4 lab=vdd}
T {W 1: one PMOS pulls up alone: same as the inverter's} 40 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l8 lab=vdd}
T {W 1: as M1} 340 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 20 90 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 20 60 0 0 {name=l12 lab=vss}
T {W 1: two in series, each twice the inverter's 0.5 for the same pull-down} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 20 190 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 160 0 0 {name=l16 lab=vss}
T {W 1: b at the bottom; x is the stack's inner node} 40 140 0 0 0.15 0.15 {}
