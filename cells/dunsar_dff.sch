v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -500 -160 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -500 -120 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -500 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -500 -40 0 0 {name=p5 lab=vss}
T {dunsar_dff: positive-edge master-slave flip-flop (transmission gates, clocked feedback); the output register} -500 -340 0 0 0.3 0.3 {}
T {master follows d while clk is low; q takes d on the rising clk and holds it while clk is high and low} -500 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
T {local clock inverters, inverter sizes} 40 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=ck}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 280 60 0 0 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 320 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 60 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l17 lab=d}
C {devices/lab_pin.sym} 580 60 0 0 {name=l18 lab=ckb}
C {devices/lab_pin.sym} 620 90 0 0 {name=l19 lab=m1}
C {devices/lab_pin.sym} 620 60 0 0 {name=l20 lab=vss}
T {master input gate, on while clk is low} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=m1}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l23 lab=d}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l25 lab=m2}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l26 lab=m1}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l28 lab=vdd}
T {master inverter} 940 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l29 lab=m2}
C {devices/lab_pin.sym} 880 60 0 0 {name=l30 lab=m1}
C {devices/lab_pin.sym} 920 90 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 60 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -160 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l33 lab=f1}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l34 lab=m2}
C {devices/lab_pin.sym} 1220 -190 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1220 -160 0 0 {name=l36 lab=vdd}
T {master keeper, on while clk is high; minimum W so d overrides it at once} 1240 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l37 lab=m1}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l38 lab=ckb}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l39 lab=f1}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l41 lab=m1}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l42 lab=ck}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l43 lab=f2}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l45 lab=f2}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l46 lab=m2}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l49 lab=m2}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l50 lab=ck}
C {devices/lab_pin.sym} 1520 90 0 0 {name=l51 lab=s1}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l52 lab=vss}
T {slave input gate, on while clk is high} 1540 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -60 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l53 lab=s1}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l54 lab=ckb}
C {devices/lab_pin.sym} 1520 -90 0 0 {name=l55 lab=m2}
C {devices/lab_pin.sym} 1520 -60 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -60 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l57 lab=q}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=l58 lab=s1}
C {devices/lab_pin.sym} 1820 -90 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1820 -60 0 0 {name=l60 lab=vdd}
T {output inverter, inverter sizes: drives the channel's output pin and the digital block} 1840 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l61 lab=q}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l62 lab=s1}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1820 60 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -160 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 0 {name=l65 lab=f3}
C {devices/lab_pin.sym} 2080 -160 0 0 {name=l66 lab=q}
C {devices/lab_pin.sym} 2120 -190 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2120 -160 0 0 {name=l68 lab=vdd}
T {slave keeper, on while clk is low; minimum W} 2140 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -60 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l69 lab=s1}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=l70 lab=ck}
C {devices/lab_pin.sym} 2120 -90 0 0 {name=l71 lab=f3}
C {devices/lab_pin.sym} 2120 -60 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 60 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l73 lab=s1}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l74 lab=ckb}
C {devices/lab_pin.sym} 2120 90 0 0 {name=l75 lab=f4}
C {devices/lab_pin.sym} 2120 60 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l77 lab=f4}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l78 lab=q}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2120 160 0 0 {name=l80 lab=vss}
