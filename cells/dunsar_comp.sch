v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=biasn}
C {devices/ipin.sym} -600 -240 0 0 {name=p10 lab=biasp}
C {devices/opin.sym} -600 -200 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -600 -160 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -600 -120 0 0 {name=p7 lab=trim[5:0]}
C {devices/iopin.sym} -600 -80 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 -40 0 0 {name=p9 lab=vss}
T {dunsar_comp: StrongARM latch (NMOS input, clk high = evaluate, clk low = reset) with a cross-coupled NOR set-reset stage behind the latch nodes, so outp and outn are one-hot and both 0 in reset.} -600 -560 0 0 0.3 0.3 {}
T {Trim POLARITY: code c puts c units on xp (inp side) and 63-c on xn; a higher code slows xp and RAISES the trip point Vos. biasn = 1 adds one unit on xn (Vos half a step lower: the calibration search rounds, review R1); biasp = 1 adds one on xp (Vos half a step higher). Both units and their drivers are alike, so the two sides stay balanced.} -600 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MT L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 430 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {tail 12/0.15: integration current for clock to ready <= 1.2 ns at ss_cold, 0.1 mV, the channel's loads. With the low-Vt latch: 8/0.15 1.244 ns, 12 1.171, 16 1.135 (fixed caps in); 16 buys 32 ps more for a third more current and a larger trim step} 60 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 250 0 0 {name=M1 L=0.2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 220 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} -220 250 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} -180 280 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} -180 250 0 0 {name=l8 lab=vss}
T {input pair 10/0.2: 2 um2 for untrimmed offset sigma <= 6 mV (R8, about 4.9 mV seen); W/L 50 for current at a low overdrive, which sets a small trim step; gate 8.3 fF in reset, 18.5 fF once decided (AC, tt; < 20 fF on the CDAC)} -140 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M2 L=0.2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 0 {name=l9 lab=xn}
C {devices/lab_pin.sym} 180 250 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 220 280 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 220 250 0 0 {name=l12 lab=vss}
T {matched to M1} 260 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 0 {name=l13 lab=la}
C {devices/lab_pin.sym} -220 100 0 0 {name=l14 lab=lb}
C {devices/lab_pin.sym} -180 130 0 0 {name=l15 lab=xp}
C {devices/lab_pin.sym} -180 100 0 0 {name=l16 lab=vss}
T {NMOS latch pair 3/0.15, low Vt: once the integration nodes are down, the latch is two inverters whose metastable level at ss_cold (0.68 V with the standard device) leaves the NMOS at its threshold; the low-Vt pair regenerates about 1.4 times faster there (1 uV: 2.37 to 1.66 ns). Wider is slower (6 um: 1.48 against 1.41 ns, more load on la/lb and xp/xn). Its Vt mismatch reaches the input at 0.11 (1.3 mV sigma, from 0.66)} -140 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l17 lab=lb}
C {devices/lab_pin.sym} 180 100 0 0 {name=l18 lab=la}
C {devices/lab_pin.sym} 220 130 0 0 {name=l19 lab=xn}
C {devices/lab_pin.sym} 220 100 0 0 {name=l20 lab=vss}
T {matched to M3} 260 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -50 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -20 0 0 {name=l21 lab=la}
C {devices/lab_pin.sym} -220 -50 0 0 {name=l22 lab=lb}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l24 lab=vdd}
T {PMOS latch pair 2/0.15: holds the latch node that did not fall at vdd} -140 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l25 lab=lb}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l26 lab=la}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l28 lab=vdd}
T {matched to M5} 260 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -50 0 0 {name=MR1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -20 0 0 {name=l29 lab=la}
C {devices/lab_pin.sym} -420 -50 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} -380 -80 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -380 -50 0 0 {name=l32 lab=vdd}
T {reset PMOS 1.5/0.15: latch and integration nodes back to vdd well inside the 2.5 ns reset} -340 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -50 0 0 {name=MR2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l33 lab=lb}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 150 0 0 {name=MR3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 180 0 0 {name=l37 lab=xp}
C {devices/lab_pin.sym} -420 150 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} -380 120 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -380 150 0 0 {name=l40 lab=vdd}
T {reset of xp (integration node), same size} -340 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=MR4 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 180 0 0 {name=l41 lab=xn}
C {devices/lab_pin.sym} 380 150 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 420 120 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 420 150 0 0 {name=l44 lab=vdd}
T {No fixed cap on xp/xn: the drawn pair's wiring (about 22 fF a node) already holds the trim step below 1.6 mV (1.20 mV at ff_hot, 0.69 at ss_cold, drawn); the 3.2/0.2 MOS caps cost 25 ps of clock to ready at ss_cold (1.171 against 1.146 ns)} -600 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MP1 L=0.15 W=5.04 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l53 lab=np}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l54 lab=la}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l56 lab=vdd}
T {SR NOR (outp): series PMOS twice the NMOS; trip point below vdd/2, its own metastable level stays under vdd/2. PMOS 5.04, NMOS 2.52 (three times the first cut, same ratio, so the same metastable level): drives the ready NOR2 and the bit cells for clock to ready <= 1.2 ns at ss_cold on the drawn pair (1.339 ns with 1.68/0.84, 1.227 ns with 3.36/1.68); wider loads the latch nodes more than it gains.} 960 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MP2 L=0.15 W=5.04 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l58 lab=outn}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l59 lab=np}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=MN1 L=0.15 W=2.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l62 lab=la}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 0 {name=MN2 L=0.15 W=2.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l66 lab=outn}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MP3 L=0.15 W=5.04 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l69 lab=nn}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l70 lab=lb}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l72 lab=vdd}
T {SR NOR (outn): matched to outp} 1460 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MP4 L=0.15 W=5.04 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l73 lab=outn}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l74 lab=outp}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l75 lab=nn}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -50 0 0 {name=MN3 L=0.15 W=2.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l77 lab=outn}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l78 lab=lb}
C {devices/lab_pin.sym} 1420 -20 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -50 0 0 {name=MN4 L=0.15 W=2.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l81 lab=outn}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l82 lab=outp}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l84 lab=vss}
T {Trim unit: nfet 0.42/0.15 varactor, gate on xp or xn, source and drain on a line. Line low: channel inverted, unit in; line high: depleted, unit out. Bit i: 2^i units per side (mult). Lines static after start-up, each driven by one unit inverter per unit.} -600 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 700 0 0 {name=MTP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 730 0 0 {name=l85 lab=tb0}
C {devices/lab_pin.sym} -620 700 0 0 {name=l86 lab=trim[0]}
C {devices/lab_pin.sym} -580 670 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} -580 700 0 0 {name=l88 lab=vdd}
T {line drivers: one 0.42/0.84 inverter per unit on the line (mult = 2^i), so every line bounces alike under the units' charge and the bits stay binary} -540 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 800 0 0 {name=MTN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 770 0 0 {name=l89 lab=tb0}
C {devices/lab_pin.sym} -620 800 0 0 {name=l90 lab=trim[0]}
C {devices/lab_pin.sym} -580 830 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} -580 800 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 920 0 0 {name=MUP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 950 0 0 {name=l93 lab=tc0}
C {devices/lab_pin.sym} -620 920 0 0 {name=l94 lab=tb0}
C {devices/lab_pin.sym} -580 890 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} -580 920 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 1020 0 0 {name=MUN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 990 0 0 {name=l97 lab=tc0}
C {devices/lab_pin.sym} -620 1020 0 0 {name=l98 lab=tb0}
C {devices/lab_pin.sym} -580 1050 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} -580 1020 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 1150 0 0 {name=MVP0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 1120 0 0 {name=l101 lab=tb0}
C {devices/lab_pin.sym} -620 1150 0 0 {name=l102 lab=xp}
C {devices/lab_pin.sym} -580 1180 0 0 {name=l103 lab=tb0}
C {devices/lab_pin.sym} -580 1150 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 1260 0 0 {name=MVN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 1230 0 0 {name=l105 lab=tc0}
C {devices/lab_pin.sym} -620 1260 0 0 {name=l106 lab=xn}
C {devices/lab_pin.sym} -580 1290 0 0 {name=l107 lab=tc0}
C {devices/lab_pin.sym} -580 1260 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 700 0 0 {name=MTP1 L=0.15 W=0.84 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 730 0 0 {name=l109 lab=tb1}
C {devices/lab_pin.sym} -320 700 0 0 {name=l110 lab=trim[1]}
C {devices/lab_pin.sym} -280 670 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} -280 700 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 800 0 0 {name=MTN1 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 770 0 0 {name=l113 lab=tb1}
C {devices/lab_pin.sym} -320 800 0 0 {name=l114 lab=trim[1]}
C {devices/lab_pin.sym} -280 830 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} -280 800 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 920 0 0 {name=MUP1 L=0.15 W=0.84 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 950 0 0 {name=l117 lab=tc1}
C {devices/lab_pin.sym} -320 920 0 0 {name=l118 lab=tb1}
C {devices/lab_pin.sym} -280 890 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} -280 920 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 1020 0 0 {name=MUN1 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 990 0 0 {name=l121 lab=tc1}
C {devices/lab_pin.sym} -320 1020 0 0 {name=l122 lab=tb1}
C {devices/lab_pin.sym} -280 1050 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} -280 1020 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 1150 0 0 {name=MVP1 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1120 0 0 {name=l125 lab=tb1}
C {devices/lab_pin.sym} -320 1150 0 0 {name=l126 lab=xp}
C {devices/lab_pin.sym} -280 1180 0 0 {name=l127 lab=tb1}
C {devices/lab_pin.sym} -280 1150 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 1260 0 0 {name=MVN1 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1230 0 0 {name=l129 lab=tc1}
C {devices/lab_pin.sym} -320 1260 0 0 {name=l130 lab=xn}
C {devices/lab_pin.sym} -280 1290 0 0 {name=l131 lab=tc1}
C {devices/lab_pin.sym} -280 1260 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MTP2 L=0.15 W=0.84 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=l133 lab=tb2}
C {devices/lab_pin.sym} -20 700 0 0 {name=l134 lab=trim[2]}
C {devices/lab_pin.sym} 20 670 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 20 700 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MTN2 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l137 lab=tb2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l138 lab=trim[2]}
C {devices/lab_pin.sym} 20 830 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=MUP2 L=0.15 W=0.84 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 0 {name=l141 lab=tc2}
C {devices/lab_pin.sym} -20 920 0 0 {name=l142 lab=tb2}
C {devices/lab_pin.sym} 20 890 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 20 920 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=MUN2 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l145 lab=tc2}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l146 lab=tb2}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=MVP2 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l149 lab=tb2}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l150 lab=xp}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l151 lab=tb2}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=MVN2 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l153 lab=tc2}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l154 lab=xn}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l155 lab=tc2}
C {devices/lab_pin.sym} 20 1260 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MTP3 L=0.15 W=0.84 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 0 {name=l157 lab=tb3}
C {devices/lab_pin.sym} 280 700 0 0 {name=l158 lab=trim[3]}
C {devices/lab_pin.sym} 320 670 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 320 700 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MTN3 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l161 lab=tb3}
C {devices/lab_pin.sym} 280 800 0 0 {name=l162 lab=trim[3]}
C {devices/lab_pin.sym} 320 830 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 320 800 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 920 0 0 {name=MUP3 L=0.15 W=0.84 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 950 0 0 {name=l165 lab=tc3}
C {devices/lab_pin.sym} 280 920 0 0 {name=l166 lab=tb3}
C {devices/lab_pin.sym} 320 890 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 320 920 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1020 0 0 {name=MUN3 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 990 0 0 {name=l169 lab=tc3}
C {devices/lab_pin.sym} 280 1020 0 0 {name=l170 lab=tb3}
C {devices/lab_pin.sym} 320 1050 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 320 1020 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1150 0 0 {name=MVP3 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1120 0 0 {name=l173 lab=tb3}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l174 lab=xp}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l175 lab=tb3}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1260 0 0 {name=MVN3 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l177 lab=tc3}
C {devices/lab_pin.sym} 280 1260 0 0 {name=l178 lab=xn}
C {devices/lab_pin.sym} 320 1290 0 0 {name=l179 lab=tc3}
C {devices/lab_pin.sym} 320 1260 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MTP4 L=0.15 W=0.84 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 0 {name=l181 lab=tb4}
C {devices/lab_pin.sym} 580 700 0 0 {name=l182 lab=trim[4]}
C {devices/lab_pin.sym} 620 670 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 620 700 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MTN4 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l185 lab=tb4}
C {devices/lab_pin.sym} 580 800 0 0 {name=l186 lab=trim[4]}
C {devices/lab_pin.sym} 620 830 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 620 800 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 920 0 0 {name=MUP4 L=0.15 W=0.84 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 950 0 0 {name=l189 lab=tc4}
C {devices/lab_pin.sym} 580 920 0 0 {name=l190 lab=tb4}
C {devices/lab_pin.sym} 620 890 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 620 920 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1020 0 0 {name=MUN4 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 990 0 0 {name=l193 lab=tc4}
C {devices/lab_pin.sym} 580 1020 0 0 {name=l194 lab=tb4}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1150 0 0 {name=MVP4 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l197 lab=tb4}
C {devices/lab_pin.sym} 580 1150 0 0 {name=l198 lab=xp}
C {devices/lab_pin.sym} 620 1180 0 0 {name=l199 lab=tb4}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1260 0 0 {name=MVN4 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l201 lab=tc4}
C {devices/lab_pin.sym} 580 1260 0 0 {name=l202 lab=xn}
C {devices/lab_pin.sym} 620 1290 0 0 {name=l203 lab=tc4}
C {devices/lab_pin.sym} 620 1260 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MTP5 L=0.15 W=0.84 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 0 {name=l205 lab=tb5}
C {devices/lab_pin.sym} 880 700 0 0 {name=l206 lab=trim[5]}
C {devices/lab_pin.sym} 920 670 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 920 700 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MTN5 L=0.15 W=0.42 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l209 lab=tb5}
C {devices/lab_pin.sym} 880 800 0 0 {name=l210 lab=trim[5]}
C {devices/lab_pin.sym} 920 830 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 920 800 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 920 0 0 {name=MUP5 L=0.15 W=0.84 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 950 0 0 {name=l213 lab=tc5}
C {devices/lab_pin.sym} 880 920 0 0 {name=l214 lab=tb5}
C {devices/lab_pin.sym} 920 890 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 920 920 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1020 0 0 {name=MUN5 L=0.15 W=0.42 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 990 0 0 {name=l217 lab=tc5}
C {devices/lab_pin.sym} 880 1020 0 0 {name=l218 lab=tb5}
C {devices/lab_pin.sym} 920 1050 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 920 1020 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1150 0 0 {name=MVP5 L=0.15 W=0.42 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1120 0 0 {name=l221 lab=tb5}
C {devices/lab_pin.sym} 880 1150 0 0 {name=l222 lab=xp}
C {devices/lab_pin.sym} 920 1180 0 0 {name=l223 lab=tb5}
C {devices/lab_pin.sym} 920 1150 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1260 0 0 {name=MVN5 L=0.15 W=0.42 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l225 lab=tc5}
C {devices/lab_pin.sym} 880 1260 0 0 {name=l226 lab=xn}
C {devices/lab_pin.sym} 920 1290 0 0 {name=l227 lab=tc5}
C {devices/lab_pin.sym} 920 1260 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MBNP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l229 lab=cbn}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l230 lab=biasn}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l232 lab=vdd}
T {biasn driver: unit inverter like a trim line's} 1260 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MBNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l233 lab=cbn}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l234 lab=biasn}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1260 0 0 {name=MVBN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l237 lab=cbn}
C {devices/lab_pin.sym} 1180 1260 0 0 {name=l238 lab=xn}
C {devices/lab_pin.sym} 1220 1290 0 0 {name=l239 lab=cbn}
C {devices/lab_pin.sym} 1220 1260 0 0 {name=l240 lab=vss}
T {biasn unit on xn (in while biasn = 1)} 1260 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1150 0 0 {name=MVBP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l241 lab=cbp}
C {devices/lab_pin.sym} 1180 1150 0 0 {name=l242 lab=xp}
C {devices/lab_pin.sym} 1220 1180 0 0 {name=l243 lab=cbp}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l244 lab=vss}
T {biasp unit on xp (in while biasp = 1)} 1260 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MBPP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l245 lab=cbp}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l246 lab=biasp}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l248 lab=vdd}
T {biasp driver, matched to the biasn driver} 1560 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MBPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l249 lab=cbp}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l250 lab=biasp}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l252 lab=vss}
