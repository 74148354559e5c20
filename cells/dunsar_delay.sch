v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=a}
C {devices/opin.sym} -500 -160 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -500 -120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -500 -80 0 0 {name=p4 lab=vss}
T {dunsar_delay: y follows a after one fixed delay (both edges), the sequencer's time unit} -500 -340 0 0 0.3 0.3 {}
T {two inverters; the first has long channels so its current, not the wiring, sets the delay} -500 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=m}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
T {L 0.4: slow pull-up of m; W/L four times M2 (hole mobility) for about equal edges} 40 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 L=1.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=m}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
T {L 1.6: slow pull-down of m; minimum W keeps a's load small} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l10 lab=m}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l12 lab=vdd}
T {W 1: restores a sharp edge; drives the next delay or a gate} 440 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l13 lab=y}
C {devices/lab_pin.sym} 380 60 0 0 {name=l14 lab=m}
C {devices/lab_pin.sym} 420 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 60 0 0 {name=l16 lab=vss}
T {W 0.5: as the inverter's} 440 40 0 0 0.15 0.15 {}
