v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -500 -160 0 0 {name=p2 lab=in}
C {devices/ipin.sym} -500 -120 0 0 {name=p3 lab=arm}
C {devices/ipin.sym} -500 -80 0 0 {name=p4 lab=clr}
C {devices/ipin.sym} -500 -40 0 0 {name=p5 lab=cal}
C {devices/opin.sym} -500 0 0 0 {name=p6 lab=bp}
C {devices/opin.sym} -500 40 0 0 {name=p7 lab=bn}
C {devices/opin.sym} -500 80 0 0 {name=p8 lab=d}
C {devices/opin.sym} -500 120 0 0 {name=p9 lab=v}
C {devices/opin.sym} -500 160 0 0 {name=p10 lab=wt}
C {devices/iopin.sym} -500 200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -500 240 0 0 {name=p12 lab=vss}
T {dunsar_bitcell: one SAR decision, two rails, one rail only (design review R4)} -500 -480 0 0 0.3 0.3 {}
T {xp = not(clrb and xn and (fp or (ip and arm))), xn the same with p and n swapped: a cross-coupled NAND pair (mutual exclusion);} -500 -440 0 0 0.2 0.2 {}
T {fp/fn: metastability filter, fp high only while xn is above xp by a PMOS threshold, so fp and fn are never high together;} -500 -410 0 0 0.2 0.2 {}
T {fp holds its own rail after the comparator resets and locks the other rail out until clr.} -500 -380 0 0 0.2 0.2 {}
T {bp = fp and not cal (DAC drive, about 20 fF), d = fp (register), v = fp or fn (valid), wt = not(v or clr) (comparator may fire)} -500 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNp1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=xp}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=ip}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=a1p}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
T {W 1 each, four in series: the capture edge; the rail is nearest the output, it comes last} 40 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNp2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=a1p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=arm}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=a2p}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MNp3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 0 {name=l9 lab=xp}
C {devices/lab_pin.sym} 180 150 0 0 {name=l10 lab=fp}
C {devices/lab_pin.sym} 220 180 0 0 {name=l11 lab=a2p}
C {devices/lab_pin.sym} 220 150 0 0 {name=l12 lab=vss}
T {hold: own filtered output} 240 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNp4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l13 lab=a2p}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=xn}
C {devices/lab_pin.sym} 20 330 0 0 {name=l15 lab=a3p}
C {devices/lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
T {lock-out: the other rail's node} 40 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNp5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 lab=a3p}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=clrb}
C {devices/lab_pin.sym} 20 430 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
T {clear} 40 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPp1 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l21 lab=xp}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l22 lab=clrb}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l24 lab=vdd}
T {pull-ups only restore x (clear, lock): minimum-ish W 0.5} 40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPp2 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l25 lab=xp}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l26 lab=xn}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPp3 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l29 lab=up}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l30 lab=fp}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPp4 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l33 lab=xp}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l34 lab=ip}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l35 lab=up}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPp5 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l37 lab=xp}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l38 lab=arm}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l39 lab=up}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MFp1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l41 lab=fp}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l42 lab=xp}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l43 lab=xn}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l44 lab=vdd}
T {filter PMOS: source on the other node, passes only a separated pair} 940 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MFp2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l45 lab=fp}
C {devices/lab_pin.sym} 880 100 0 0 {name=l46 lab=xp}
C {devices/lab_pin.sym} 920 130 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 100 0 0 {name=l48 lab=vss}
T {filter NMOS: clears f while x is high} 940 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MIp1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l49 lab=fpb}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l50 lab=fp}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l52 lab=vdd}
T {W 2/1: drives the DAC NOR (4 um) and the valid NAND} 1240 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MIp2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l53 lab=fpb}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l54 lab=fp}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MOp1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l57 lab=op}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l58 lab=cal}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l60 lab=vdd}
T {DAC drive: NOR(fb, cal), two PMOS in series W 3 for a fast rise into about 20 fF of CDAC driver gate} 1540 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MOp2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l61 lab=bp}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l62 lab=fpb}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l63 lab=op}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MOp3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l65 lab=bp}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l66 lab=fpb}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l68 lab=vss}
T {W 1 each: the clear edge, not timed} 1540 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MOp4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l69 lab=bp}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l70 lab=cal}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MNn1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l73 lab=xn}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l74 lab=in}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l75 lab=a1n}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l76 lab=vss}
T {W 1 each, four in series: the capture edge; the rail is nearest the output, it comes last} 2240 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MNn2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l77 lab=a1n}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l78 lab=arm}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l79 lab=a2n}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MNn3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l81 lab=xn}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l82 lab=fn}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l83 lab=a2n}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l84 lab=vss}
T {hold: own filtered output} 2440 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MNn4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l85 lab=a2n}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l86 lab=xp}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l87 lab=a3n}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l88 lab=vss}
T {lock-out: the other rail's node} 2240 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MNn5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l89 lab=a3n}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l90 lab=clrb}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l92 lab=vss}
T {clear} 2240 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=MPn1 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -70 0 0 {name=l93 lab=xn}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l94 lab=clrb}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2220 -100 0 0 {name=l96 lab=vdd}
T {pull-ups only restore x (clear, lock): minimum-ish W 0.5} 2240 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=MPn2 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l97 lab=xn}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l98 lab=xp}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MPn3 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l101 lab=un}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l102 lab=fn}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -100 0 0 {name=MPn4 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -70 0 0 {name=l105 lab=xn}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l106 lab=in}
C {devices/lab_pin.sym} 2620 -130 0 0 {name=l107 lab=un}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -100 0 0 {name=MPn5 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -70 0 0 {name=l109 lab=xn}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l110 lab=arm}
C {devices/lab_pin.sym} 2820 -130 0 0 {name=l111 lab=un}
C {devices/lab_pin.sym} 2820 -100 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -100 0 0 {name=MFn1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -70 0 0 {name=l113 lab=fn}
C {devices/lab_pin.sym} 3080 -100 0 0 {name=l114 lab=xn}
C {devices/lab_pin.sym} 3120 -130 0 0 {name=l115 lab=xp}
C {devices/lab_pin.sym} 3120 -100 0 0 {name=l116 lab=vdd}
T {filter PMOS: source on the other node, passes only a separated pair} 3140 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 100 0 0 {name=MFn2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 70 0 0 {name=l117 lab=fn}
C {devices/lab_pin.sym} 3080 100 0 0 {name=l118 lab=xn}
C {devices/lab_pin.sym} 3120 130 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3120 100 0 0 {name=l120 lab=vss}
T {filter NMOS: clears f while x is high} 3140 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -100 0 0 {name=MIn1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -70 0 0 {name=l121 lab=fnb}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l122 lab=fn}
C {devices/lab_pin.sym} 3420 -130 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 3420 -100 0 0 {name=l124 lab=vdd}
T {W 2/1: drives the DAC NOR (4 um) and the valid NAND} 3440 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 0 {name=MIn2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 70 0 0 {name=l125 lab=fnb}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l126 lab=fn}
C {devices/lab_pin.sym} 3420 130 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3420 100 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -200 0 0 {name=MOn1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -170 0 0 {name=l129 lab=on}
C {devices/lab_pin.sym} 3680 -200 0 0 {name=l130 lab=cal}
C {devices/lab_pin.sym} 3720 -230 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 3720 -200 0 0 {name=l132 lab=vdd}
T {DAC drive: NOR(fb, cal), two PMOS in series W 3 for a fast rise into about 20 fF of CDAC driver gate} 3740 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -100 0 0 {name=MOn2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -70 0 0 {name=l133 lab=bn}
C {devices/lab_pin.sym} 3680 -100 0 0 {name=l134 lab=fnb}
C {devices/lab_pin.sym} 3720 -130 0 0 {name=l135 lab=on}
C {devices/lab_pin.sym} 3720 -100 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 100 0 0 {name=MOn3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 70 0 0 {name=l137 lab=bn}
C {devices/lab_pin.sym} 3680 100 0 0 {name=l138 lab=fnb}
C {devices/lab_pin.sym} 3720 130 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 3720 100 0 0 {name=l140 lab=vss}
T {W 1 each: the clear edge, not timed} 3740 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 100 0 0 {name=MOn4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 70 0 0 {name=l141 lab=bn}
C {devices/lab_pin.sym} 3880 100 0 0 {name=l142 lab=cal}
C {devices/lab_pin.sym} 3920 130 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 3920 100 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -100 0 0 {name=MC1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -70 0 0 {name=l145 lab=clrb}
C {devices/lab_pin.sym} 4580 -100 0 0 {name=l146 lab=clr}
C {devices/lab_pin.sym} 4620 -130 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 4620 -100 0 0 {name=l148 lab=vdd}
T {clear inverter} 4640 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 100 0 0 {name=MC2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 70 0 0 {name=l149 lab=clrb}
C {devices/lab_pin.sym} 4580 100 0 0 {name=l150 lab=clr}
C {devices/lab_pin.sym} 4620 130 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 4620 100 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -100 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 -70 0 0 {name=l153 lab=d}
C {devices/lab_pin.sym} 4880 -100 0 0 {name=l154 lab=fpb}
C {devices/lab_pin.sym} 4920 -130 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 4920 -100 0 0 {name=l156 lab=vdd}
T {register output d = fp, inverter sizes} 4940 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 100 0 0 {name=MD2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 70 0 0 {name=l157 lab=d}
C {devices/lab_pin.sym} 4880 100 0 0 {name=l158 lab=fpb}
C {devices/lab_pin.sym} 4920 130 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 4920 100 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -100 0 0 {name=MV1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 -70 0 0 {name=l161 lab=v}
C {devices/lab_pin.sym} 5180 -100 0 0 {name=l162 lab=fpb}
C {devices/lab_pin.sym} 5220 -130 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 5220 -100 0 0 {name=l164 lab=vdd}
T {valid = NAND(fpb, fnb): drives a delay, the next cell's arm and wt} 5240 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -100 0 0 {name=MV2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -70 0 0 {name=l165 lab=v}
C {devices/lab_pin.sym} 5380 -100 0 0 {name=l166 lab=fnb}
C {devices/lab_pin.sym} 5420 -130 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 5420 -100 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5200 100 0 0 {name=MV3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 70 0 0 {name=l169 lab=v}
C {devices/lab_pin.sym} 5180 100 0 0 {name=l170 lab=fpb}
C {devices/lab_pin.sym} 5220 130 0 0 {name=l171 lab=av}
C {devices/lab_pin.sym} 5220 100 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 200 0 0 {name=MV4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 170 0 0 {name=l173 lab=av}
C {devices/lab_pin.sym} 5180 200 0 0 {name=l174 lab=fnb}
C {devices/lab_pin.sym} 5220 230 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 5220 200 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -200 0 0 {name=MW1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 -170 0 0 {name=l177 lab=aw}
C {devices/lab_pin.sym} 5680 -200 0 0 {name=l178 lab=clr}
C {devices/lab_pin.sym} 5720 -230 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 5720 -200 0 0 {name=l180 lab=vdd}
T {wt = NOR(v, clr): the comparator may fire for this decision; not timed, W 1 in series} 5740 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -100 0 0 {name=MW2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 -70 0 0 {name=l181 lab=wt}
C {devices/lab_pin.sym} 5680 -100 0 0 {name=l182 lab=v}
C {devices/lab_pin.sym} 5720 -130 0 0 {name=l183 lab=aw}
C {devices/lab_pin.sym} 5720 -100 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5700 100 0 0 {name=MW3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 70 0 0 {name=l185 lab=wt}
C {devices/lab_pin.sym} 5680 100 0 0 {name=l186 lab=v}
C {devices/lab_pin.sym} 5720 130 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 5720 100 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5900 100 0 0 {name=MW4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 70 0 0 {name=l189 lab=wt}
C {devices/lab_pin.sym} 5880 100 0 0 {name=l190 lab=clr}
C {devices/lab_pin.sym} 5920 130 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 5920 100 0 0 {name=l192 lab=vss}
