v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=a}
C {devices/opin.sym} -300 -60 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=vss}
T {dunsar_inv: the SAR's and the channel's basic inverter (ports a y vdd vss)} -300 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
T {W 1: twice the NMOS, for about equal rise and fall (holes slower than electrons)} 40 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
T {W 0.5: near-minimum logic; the PMOS sets the ratio} 40 40 0 0 0.15 0.15 {}
