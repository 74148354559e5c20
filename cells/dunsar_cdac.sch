v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dunsar_cdac: differential split CDAC, 8 steps of 60 32 16 8 4 4 2 1 units per side, constant common-mode switching.} -600 -900 0 0 0.3 0.3 {}
T {Each step is two halves of U unit half-caps (half a reset to vref, half b to vss); every half and the fixed cap are} -600 -870 0 0 0.25 0.25 {}
T {identical 1.5x1.5 um cap_mim_m3_1 units, each its own instance (design review R3). P: a at vss iff bp, b at vref iff bn;} -600 -845 0 0 0.25 0.25 {}
T {N: a at vss iff bn, b at vref iff bp. Drivers: nfet_01v8_lvt to vref (R5), nfet_01v8 to vss, W scaled with the step.} -600 -820 0 0 0.25 0.25 {}
C {devices/iopin.sym} -800 -760 0 0 {name=p1 lab=topp}
C {devices/iopin.sym} -800 -720 0 0 {name=p2 lab=topn}
C {devices/ipin.sym} -800 -680 0 0 {name=p3 lab=bp[7:0]}
C {devices/ipin.sym} -800 -640 0 0 {name=p4 lab=bn[7:0]}
C {devices/iopin.sym} -800 -600 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -800 -560 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -800 -520 0 0 {name=p7 lab=vss}
T {step 1: 60 units, bit 7} -400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -620 0 0 {name=MIP7p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -590 0 0 {name=l1 lab=nbp7}
C {devices/lab_pin.sym} -420 -620 0 0 {name=l2 lab=bp[7]}
C {devices/lab_pin.sym} -380 -650 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -380 -620 0 0 {name=l4 lab=vdd}
T {nbp7 = !bp[7]; W 2/1 for the driver gates of this step} -340 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -520 0 0 {name=MIN7p L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -550 0 0 {name=l5 lab=nbp7}
C {devices/lab_pin.sym} -420 -520 0 0 {name=l6 lab=bp[7]}
C {devices/lab_pin.sym} -380 -490 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 -520 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -620 0 0 {name=MIP7n L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -590 0 0 {name=l9 lab=nbn7}
C {devices/lab_pin.sym} -120 -620 0 0 {name=l10 lab=bn[7]}
C {devices/lab_pin.sym} -80 -650 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -80 -620 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 -520 0 0 {name=MIN7n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -550 0 0 {name=l13 lab=nbn7}
C {devices/lab_pin.sym} -120 -520 0 0 {name=l14 lab=bn[7]}
C {devices/lab_pin.sym} -80 -490 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -80 -520 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -380 0 0 {name=Cpa7[59:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -410 0 0 {name=l17 lab=topp}
C {devices/lab_pin.sym} -400 -350 0 0 {name=l18 lab=pa7}
T {60 unit half-caps, reset to vref} -360 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -280 -280 0 0 {name=MRpa7 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -260 -310 0 0 {name=l19 lab=vref}
C {devices/lab_pin.sym} -300 -280 0 0 {name=l20 lab=nbp7}
C {devices/lab_pin.sym} -260 -250 0 0 {name=l21 lab=pa7}
C {devices/lab_pin.sym} -260 -280 0 0 {name=l22 lab=vss}
T {to vref, lvt W 4.0: tau <= 0.4 ns at ss_cold on 60 units} -220 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -280 -180 0 0 {name=MSpa7 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 -210 0 0 {name=l23 lab=pa7}
C {devices/lab_pin.sym} -300 -180 0 0 {name=l24 lab=bp[7]}
C {devices/lab_pin.sym} -260 -150 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} -260 -180 0 0 {name=l26 lab=vss}
T {to vss W 2.0} -220 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -50 0 0 {name=Cpb7[59:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -80 0 0 {name=l27 lab=topp}
C {devices/lab_pin.sym} -400 -20 0 0 {name=l28 lab=pb7}
T {60 unit half-caps, reset to vss} -360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -280 50 0 0 {name=MRpb7 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -260 20 0 0 {name=l29 lab=vref}
C {devices/lab_pin.sym} -300 50 0 0 {name=l30 lab=bn[7]}
C {devices/lab_pin.sym} -260 80 0 0 {name=l31 lab=pb7}
C {devices/lab_pin.sym} -260 50 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -280 150 0 0 {name=MSpb7 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 120 0 0 {name=l33 lab=pb7}
C {devices/lab_pin.sym} -300 150 0 0 {name=l34 lab=nbn7}
C {devices/lab_pin.sym} -260 180 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} -260 150 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 280 0 0 {name=Cna7[59:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -400 250 0 0 {name=l37 lab=topn}
C {devices/lab_pin.sym} -400 310 0 0 {name=l38 lab=na7}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -280 380 0 0 {name=MRna7 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -260 350 0 0 {name=l39 lab=vref}
C {devices/lab_pin.sym} -300 380 0 0 {name=l40 lab=nbn7}
C {devices/lab_pin.sym} -260 410 0 0 {name=l41 lab=na7}
C {devices/lab_pin.sym} -260 380 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -280 480 0 0 {name=MSna7 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 450 0 0 {name=l43 lab=na7}
C {devices/lab_pin.sym} -300 480 0 0 {name=l44 lab=bn[7]}
C {devices/lab_pin.sym} -260 510 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} -260 480 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 610 0 0 {name=Cnb7[59:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -400 580 0 0 {name=l47 lab=topn}
C {devices/lab_pin.sym} -400 640 0 0 {name=l48 lab=nb7}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -280 710 0 0 {name=MRnb7 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -260 680 0 0 {name=l49 lab=vref}
C {devices/lab_pin.sym} -300 710 0 0 {name=l50 lab=bp[7]}
C {devices/lab_pin.sym} -260 740 0 0 {name=l51 lab=nb7}
C {devices/lab_pin.sym} -260 710 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -280 810 0 0 {name=MSnb7 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 780 0 0 {name=l53 lab=nb7}
C {devices/lab_pin.sym} -300 810 0 0 {name=l54 lab=nbp7}
C {devices/lab_pin.sym} -260 840 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} -260 810 0 0 {name=l56 lab=vss}
T {step 2: 32 units, bit 6} 300 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -620 0 0 {name=MIP6p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -590 0 0 {name=l57 lab=nbp6}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l58 lab=bp[6]}
C {devices/lab_pin.sym} 320 -650 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 320 -620 0 0 {name=l60 lab=vdd}
T {nbp6 = !bp[6]; W 2/1 for the driver gates of this step} 360 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -520 0 0 {name=MIN6p L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -550 0 0 {name=l61 lab=nbp6}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l62 lab=bp[6]}
C {devices/lab_pin.sym} 320 -490 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -620 0 0 {name=MIP6n L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -590 0 0 {name=l65 lab=nbn6}
C {devices/lab_pin.sym} 580 -620 0 0 {name=l66 lab=bn[6]}
C {devices/lab_pin.sym} 620 -650 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 620 -620 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -520 0 0 {name=MIN6n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -550 0 0 {name=l69 lab=nbn6}
C {devices/lab_pin.sym} 580 -520 0 0 {name=l70 lab=bn[6]}
C {devices/lab_pin.sym} 620 -490 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -380 0 0 {name=Cpa6[31:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -410 0 0 {name=l73 lab=topp}
C {devices/lab_pin.sym} 300 -350 0 0 {name=l74 lab=pa6}
T {32 unit half-caps, reset to vref} 340 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -280 0 0 {name=MRpa6 L=0.15 W=2.13 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 -310 0 0 {name=l75 lab=vref}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l76 lab=nbp6}
C {devices/lab_pin.sym} 440 -250 0 0 {name=l77 lab=pa6}
C {devices/lab_pin.sym} 440 -280 0 0 {name=l78 lab=vss}
T {to vref, lvt W 2.13: tau <= 0.4 ns at ss_cold on 32 units} 480 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -180 0 0 {name=MSpa6 L=0.15 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -210 0 0 {name=l79 lab=pa6}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l80 lab=bp[6]}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l82 lab=vss}
T {to vss W 1.07} 480 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -50 0 0 {name=Cpb6[31:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l83 lab=topp}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l84 lab=pb6}
T {32 unit half-caps, reset to vss} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 50 0 0 {name=MRpb6 L=0.15 W=2.13 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 20 0 0 {name=l85 lab=vref}
C {devices/lab_pin.sym} 400 50 0 0 {name=l86 lab=bn[6]}
C {devices/lab_pin.sym} 440 80 0 0 {name=l87 lab=pb6}
C {devices/lab_pin.sym} 440 50 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 150 0 0 {name=MSpb6 L=0.15 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 120 0 0 {name=l89 lab=pb6}
C {devices/lab_pin.sym} 400 150 0 0 {name=l90 lab=nbn6}
C {devices/lab_pin.sym} 440 180 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 440 150 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 280 0 0 {name=Cna6[31:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 250 0 0 {name=l93 lab=topn}
C {devices/lab_pin.sym} 300 310 0 0 {name=l94 lab=na6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 380 0 0 {name=MRna6 L=0.15 W=2.13 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 350 0 0 {name=l95 lab=vref}
C {devices/lab_pin.sym} 400 380 0 0 {name=l96 lab=nbn6}
C {devices/lab_pin.sym} 440 410 0 0 {name=l97 lab=na6}
C {devices/lab_pin.sym} 440 380 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 480 0 0 {name=MSna6 L=0.15 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 450 0 0 {name=l99 lab=na6}
C {devices/lab_pin.sym} 400 480 0 0 {name=l100 lab=bn[6]}
C {devices/lab_pin.sym} 440 510 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 440 480 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 610 0 0 {name=Cnb6[31:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 580 0 0 {name=l103 lab=topn}
C {devices/lab_pin.sym} 300 640 0 0 {name=l104 lab=nb6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 710 0 0 {name=MRnb6 L=0.15 W=2.13 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 680 0 0 {name=l105 lab=vref}
C {devices/lab_pin.sym} 400 710 0 0 {name=l106 lab=bp[6]}
C {devices/lab_pin.sym} 440 740 0 0 {name=l107 lab=nb6}
C {devices/lab_pin.sym} 440 710 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 810 0 0 {name=MSnb6 L=0.15 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 780 0 0 {name=l109 lab=nb6}
C {devices/lab_pin.sym} 400 810 0 0 {name=l110 lab=nbp6}
C {devices/lab_pin.sym} 440 840 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 440 810 0 0 {name=l112 lab=vss}
T {step 3: 16 units, bit 5} 1000 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -620 0 0 {name=MIP5p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -590 0 0 {name=l113 lab=nbp5}
C {devices/lab_pin.sym} 980 -620 0 0 {name=l114 lab=bp[5]}
C {devices/lab_pin.sym} 1020 -650 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1020 -620 0 0 {name=l116 lab=vdd}
T {nbp5 = !bp[5]; W 2/1 for the driver gates of this step} 1060 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -520 0 0 {name=MIN5p L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -550 0 0 {name=l117 lab=nbp5}
C {devices/lab_pin.sym} 980 -520 0 0 {name=l118 lab=bp[5]}
C {devices/lab_pin.sym} 1020 -490 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1020 -520 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -620 0 0 {name=MIP5n L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -590 0 0 {name=l121 lab=nbn5}
C {devices/lab_pin.sym} 1280 -620 0 0 {name=l122 lab=bn[5]}
C {devices/lab_pin.sym} 1320 -650 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1320 -620 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -520 0 0 {name=MIN5n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -550 0 0 {name=l125 lab=nbn5}
C {devices/lab_pin.sym} 1280 -520 0 0 {name=l126 lab=bn[5]}
C {devices/lab_pin.sym} 1320 -490 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1320 -520 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -380 0 0 {name=Cpa5[15:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -410 0 0 {name=l129 lab=topp}
C {devices/lab_pin.sym} 1000 -350 0 0 {name=l130 lab=pa5}
T {16 unit half-caps, reset to vref} 1040 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -280 0 0 {name=MRpa5 L=0.15 W=1.07 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 -310 0 0 {name=l131 lab=vref}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=l132 lab=nbp5}
C {devices/lab_pin.sym} 1140 -250 0 0 {name=l133 lab=pa5}
C {devices/lab_pin.sym} 1140 -280 0 0 {name=l134 lab=vss}
T {to vref, lvt W 1.07: tau <= 0.4 ns at ss_cold on 16 units} 1180 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -180 0 0 {name=MSpa5 L=0.15 W=0.53 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -210 0 0 {name=l135 lab=pa5}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=l136 lab=bp[5]}
C {devices/lab_pin.sym} 1140 -150 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1140 -180 0 0 {name=l138 lab=vss}
T {to vss W 0.53} 1180 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -50 0 0 {name=Cpb5[15:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l139 lab=topp}
C {devices/lab_pin.sym} 1000 -20 0 0 {name=l140 lab=pb5}
T {16 unit half-caps, reset to vss} 1040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 50 0 0 {name=MRpb5 L=0.15 W=1.07 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l141 lab=vref}
C {devices/lab_pin.sym} 1100 50 0 0 {name=l142 lab=bn[5]}
C {devices/lab_pin.sym} 1140 80 0 0 {name=l143 lab=pb5}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 150 0 0 {name=MSpb5 L=0.15 W=0.53 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 120 0 0 {name=l145 lab=pb5}
C {devices/lab_pin.sym} 1100 150 0 0 {name=l146 lab=nbn5}
C {devices/lab_pin.sym} 1140 180 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 280 0 0 {name=Cna5[15:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l149 lab=topn}
C {devices/lab_pin.sym} 1000 310 0 0 {name=l150 lab=na5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 380 0 0 {name=MRna5 L=0.15 W=1.07 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 350 0 0 {name=l151 lab=vref}
C {devices/lab_pin.sym} 1100 380 0 0 {name=l152 lab=nbn5}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l153 lab=na5}
C {devices/lab_pin.sym} 1140 380 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 480 0 0 {name=MSna5 L=0.15 W=0.53 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 450 0 0 {name=l155 lab=na5}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l156 lab=bn[5]}
C {devices/lab_pin.sym} 1140 510 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1140 480 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 610 0 0 {name=Cnb5[15:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 580 0 0 {name=l159 lab=topn}
C {devices/lab_pin.sym} 1000 640 0 0 {name=l160 lab=nb5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 710 0 0 {name=MRnb5 L=0.15 W=1.07 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 680 0 0 {name=l161 lab=vref}
C {devices/lab_pin.sym} 1100 710 0 0 {name=l162 lab=bp[5]}
C {devices/lab_pin.sym} 1140 740 0 0 {name=l163 lab=nb5}
C {devices/lab_pin.sym} 1140 710 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 810 0 0 {name=MSnb5 L=0.15 W=0.53 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 780 0 0 {name=l165 lab=nb5}
C {devices/lab_pin.sym} 1100 810 0 0 {name=l166 lab=nbp5}
C {devices/lab_pin.sym} 1140 840 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1140 810 0 0 {name=l168 lab=vss}
T {step 4: 8 units, bit 4} 1700 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -620 0 0 {name=MIP4p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -590 0 0 {name=l169 lab=nbp4}
C {devices/lab_pin.sym} 1680 -620 0 0 {name=l170 lab=bp[4]}
C {devices/lab_pin.sym} 1720 -650 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1720 -620 0 0 {name=l172 lab=vdd}
T {nbp4 = !bp[4]; W 1/0.5 for the driver gates of this step} 1760 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -520 0 0 {name=MIN4p L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -550 0 0 {name=l173 lab=nbp4}
C {devices/lab_pin.sym} 1680 -520 0 0 {name=l174 lab=bp[4]}
C {devices/lab_pin.sym} 1720 -490 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1720 -520 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -620 0 0 {name=MIP4n L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -590 0 0 {name=l177 lab=nbn4}
C {devices/lab_pin.sym} 1980 -620 0 0 {name=l178 lab=bn[4]}
C {devices/lab_pin.sym} 2020 -650 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 2020 -620 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -520 0 0 {name=MIN4n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -550 0 0 {name=l181 lab=nbn4}
C {devices/lab_pin.sym} 1980 -520 0 0 {name=l182 lab=bn[4]}
C {devices/lab_pin.sym} 2020 -490 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2020 -520 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -380 0 0 {name=Cpa4[7:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -410 0 0 {name=l185 lab=topp}
C {devices/lab_pin.sym} 1700 -350 0 0 {name=l186 lab=pa4}
T {8 unit half-caps, reset to vref} 1740 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 -280 0 0 {name=MRpa4 L=0.15 W=0.53 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 -310 0 0 {name=l187 lab=vref}
C {devices/lab_pin.sym} 1800 -280 0 0 {name=l188 lab=nbp4}
C {devices/lab_pin.sym} 1840 -250 0 0 {name=l189 lab=pa4}
C {devices/lab_pin.sym} 1840 -280 0 0 {name=l190 lab=vss}
T {to vref, lvt W 0.53: tau <= 0.4 ns at ss_cold on 8 units} 1880 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -180 0 0 {name=MSpa4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -210 0 0 {name=l191 lab=pa4}
C {devices/lab_pin.sym} 1800 -180 0 0 {name=l192 lab=bp[4]}
C {devices/lab_pin.sym} 1840 -150 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1840 -180 0 0 {name=l194 lab=vss}
T {to vss W 0.42} 1880 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -50 0 0 {name=Cpb4[7:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -80 0 0 {name=l195 lab=topp}
C {devices/lab_pin.sym} 1700 -20 0 0 {name=l196 lab=pb4}
T {8 unit half-caps, reset to vss} 1740 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 50 0 0 {name=MRpb4 L=0.15 W=0.53 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 20 0 0 {name=l197 lab=vref}
C {devices/lab_pin.sym} 1800 50 0 0 {name=l198 lab=bn[4]}
C {devices/lab_pin.sym} 1840 80 0 0 {name=l199 lab=pb4}
C {devices/lab_pin.sym} 1840 50 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 150 0 0 {name=MSpb4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 120 0 0 {name=l201 lab=pb4}
C {devices/lab_pin.sym} 1800 150 0 0 {name=l202 lab=nbn4}
C {devices/lab_pin.sym} 1840 180 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1840 150 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 280 0 0 {name=Cna4[7:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l205 lab=topn}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l206 lab=na4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 380 0 0 {name=MRna4 L=0.15 W=0.53 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 350 0 0 {name=l207 lab=vref}
C {devices/lab_pin.sym} 1800 380 0 0 {name=l208 lab=nbn4}
C {devices/lab_pin.sym} 1840 410 0 0 {name=l209 lab=na4}
C {devices/lab_pin.sym} 1840 380 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 480 0 0 {name=MSna4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 450 0 0 {name=l211 lab=na4}
C {devices/lab_pin.sym} 1800 480 0 0 {name=l212 lab=bn[4]}
C {devices/lab_pin.sym} 1840 510 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 1840 480 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 610 0 0 {name=Cnb4[7:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 580 0 0 {name=l215 lab=topn}
C {devices/lab_pin.sym} 1700 640 0 0 {name=l216 lab=nb4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 710 0 0 {name=MRnb4 L=0.15 W=0.53 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 680 0 0 {name=l217 lab=vref}
C {devices/lab_pin.sym} 1800 710 0 0 {name=l218 lab=bp[4]}
C {devices/lab_pin.sym} 1840 740 0 0 {name=l219 lab=nb4}
C {devices/lab_pin.sym} 1840 710 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 810 0 0 {name=MSnb4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 780 0 0 {name=l221 lab=nb4}
C {devices/lab_pin.sym} 1800 810 0 0 {name=l222 lab=nbp4}
C {devices/lab_pin.sym} 1840 840 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1840 810 0 0 {name=l224 lab=vss}
T {step 5: 4 units, bit 3} 2400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -620 0 0 {name=MIP3p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -590 0 0 {name=l225 lab=nbp3}
C {devices/lab_pin.sym} 2380 -620 0 0 {name=l226 lab=bp[3]}
C {devices/lab_pin.sym} 2420 -650 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 2420 -620 0 0 {name=l228 lab=vdd}
T {nbp3 = !bp[3]; W 1/0.5 for the driver gates of this step} 2460 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -520 0 0 {name=MIN3p L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -550 0 0 {name=l229 lab=nbp3}
C {devices/lab_pin.sym} 2380 -520 0 0 {name=l230 lab=bp[3]}
C {devices/lab_pin.sym} 2420 -490 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 2420 -520 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -620 0 0 {name=MIP3n L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -590 0 0 {name=l233 lab=nbn3}
C {devices/lab_pin.sym} 2680 -620 0 0 {name=l234 lab=bn[3]}
C {devices/lab_pin.sym} 2720 -650 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 2720 -620 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -520 0 0 {name=MIN3n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -550 0 0 {name=l237 lab=nbn3}
C {devices/lab_pin.sym} 2680 -520 0 0 {name=l238 lab=bn[3]}
C {devices/lab_pin.sym} 2720 -490 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 2720 -520 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -380 0 0 {name=Cpa3[3:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -410 0 0 {name=l241 lab=topp}
C {devices/lab_pin.sym} 2400 -350 0 0 {name=l242 lab=pa3}
T {4 unit half-caps, reset to vref} 2440 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 -280 0 0 {name=MRpa3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 -310 0 0 {name=l243 lab=vref}
C {devices/lab_pin.sym} 2500 -280 0 0 {name=l244 lab=nbp3}
C {devices/lab_pin.sym} 2540 -250 0 0 {name=l245 lab=pa3}
C {devices/lab_pin.sym} 2540 -280 0 0 {name=l246 lab=vss}
T {to vref, lvt W 0.42: tau <= 0.4 ns at ss_cold on 4 units} 2580 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -180 0 0 {name=MSpa3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -210 0 0 {name=l247 lab=pa3}
C {devices/lab_pin.sym} 2500 -180 0 0 {name=l248 lab=bp[3]}
C {devices/lab_pin.sym} 2540 -150 0 0 {name=l249 lab=vss}
C {devices/lab_pin.sym} 2540 -180 0 0 {name=l250 lab=vss}
T {to vss W 0.42} 2580 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -50 0 0 {name=Cpb3[3:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -80 0 0 {name=l251 lab=topp}
C {devices/lab_pin.sym} 2400 -20 0 0 {name=l252 lab=pb3}
T {4 unit half-caps, reset to vss} 2440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 50 0 0 {name=MRpb3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 20 0 0 {name=l253 lab=vref}
C {devices/lab_pin.sym} 2500 50 0 0 {name=l254 lab=bn[3]}
C {devices/lab_pin.sym} 2540 80 0 0 {name=l255 lab=pb3}
C {devices/lab_pin.sym} 2540 50 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 150 0 0 {name=MSpb3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 120 0 0 {name=l257 lab=pb3}
C {devices/lab_pin.sym} 2500 150 0 0 {name=l258 lab=nbn3}
C {devices/lab_pin.sym} 2540 180 0 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 2540 150 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 280 0 0 {name=Cna3[3:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 250 0 0 {name=l261 lab=topn}
C {devices/lab_pin.sym} 2400 310 0 0 {name=l262 lab=na3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 380 0 0 {name=MRna3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 350 0 0 {name=l263 lab=vref}
C {devices/lab_pin.sym} 2500 380 0 0 {name=l264 lab=nbn3}
C {devices/lab_pin.sym} 2540 410 0 0 {name=l265 lab=na3}
C {devices/lab_pin.sym} 2540 380 0 0 {name=l266 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 480 0 0 {name=MSna3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 450 0 0 {name=l267 lab=na3}
C {devices/lab_pin.sym} 2500 480 0 0 {name=l268 lab=bn[3]}
C {devices/lab_pin.sym} 2540 510 0 0 {name=l269 lab=vss}
C {devices/lab_pin.sym} 2540 480 0 0 {name=l270 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 610 0 0 {name=Cnb3[3:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 580 0 0 {name=l271 lab=topn}
C {devices/lab_pin.sym} 2400 640 0 0 {name=l272 lab=nb3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 710 0 0 {name=MRnb3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 680 0 0 {name=l273 lab=vref}
C {devices/lab_pin.sym} 2500 710 0 0 {name=l274 lab=bp[3]}
C {devices/lab_pin.sym} 2540 740 0 0 {name=l275 lab=nb3}
C {devices/lab_pin.sym} 2540 710 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 810 0 0 {name=MSnb3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 780 0 0 {name=l277 lab=nb3}
C {devices/lab_pin.sym} 2500 810 0 0 {name=l278 lab=nbp3}
C {devices/lab_pin.sym} 2540 840 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 2540 810 0 0 {name=l280 lab=vss}
T {step 6: 4 units, bit 2} 3100 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -620 0 0 {name=MIP2p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -590 0 0 {name=l281 lab=nbp2}
C {devices/lab_pin.sym} 3080 -620 0 0 {name=l282 lab=bp[2]}
C {devices/lab_pin.sym} 3120 -650 0 0 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 3120 -620 0 0 {name=l284 lab=vdd}
T {nbp2 = !bp[2]; W 1/0.5 for the driver gates of this step} 3160 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -520 0 0 {name=MIN2p L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -550 0 0 {name=l285 lab=nbp2}
C {devices/lab_pin.sym} 3080 -520 0 0 {name=l286 lab=bp[2]}
C {devices/lab_pin.sym} 3120 -490 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 3120 -520 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -620 0 0 {name=MIP2n L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -590 0 0 {name=l289 lab=nbn2}
C {devices/lab_pin.sym} 3380 -620 0 0 {name=l290 lab=bn[2]}
C {devices/lab_pin.sym} 3420 -650 0 0 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 3420 -620 0 0 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -520 0 0 {name=MIN2n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -550 0 0 {name=l293 lab=nbn2}
C {devices/lab_pin.sym} 3380 -520 0 0 {name=l294 lab=bn[2]}
C {devices/lab_pin.sym} 3420 -490 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 3420 -520 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -380 0 0 {name=Cpa2[3:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -410 0 0 {name=l297 lab=topp}
C {devices/lab_pin.sym} 3100 -350 0 0 {name=l298 lab=pa2}
T {4 unit half-caps, reset to vref} 3140 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3220 -280 0 0 {name=MRpa2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3240 -310 0 0 {name=l299 lab=vref}
C {devices/lab_pin.sym} 3200 -280 0 0 {name=l300 lab=nbp2}
C {devices/lab_pin.sym} 3240 -250 0 0 {name=l301 lab=pa2}
C {devices/lab_pin.sym} 3240 -280 0 0 {name=l302 lab=vss}
T {to vref, lvt W 0.42: tau <= 0.4 ns at ss_cold on 4 units} 3280 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3220 -180 0 0 {name=MSpa2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3240 -210 0 0 {name=l303 lab=pa2}
C {devices/lab_pin.sym} 3200 -180 0 0 {name=l304 lab=bp[2]}
C {devices/lab_pin.sym} 3240 -150 0 0 {name=l305 lab=vss}
C {devices/lab_pin.sym} 3240 -180 0 0 {name=l306 lab=vss}
T {to vss W 0.42} 3280 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -50 0 0 {name=Cpb2[3:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -80 0 0 {name=l307 lab=topp}
C {devices/lab_pin.sym} 3100 -20 0 0 {name=l308 lab=pb2}
T {4 unit half-caps, reset to vss} 3140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3220 50 0 0 {name=MRpb2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3240 20 0 0 {name=l309 lab=vref}
C {devices/lab_pin.sym} 3200 50 0 0 {name=l310 lab=bn[2]}
C {devices/lab_pin.sym} 3240 80 0 0 {name=l311 lab=pb2}
C {devices/lab_pin.sym} 3240 50 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3220 150 0 0 {name=MSpb2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3240 120 0 0 {name=l313 lab=pb2}
C {devices/lab_pin.sym} 3200 150 0 0 {name=l314 lab=nbn2}
C {devices/lab_pin.sym} 3240 180 0 0 {name=l315 lab=vss}
C {devices/lab_pin.sym} 3240 150 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 280 0 0 {name=Cna2[3:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 250 0 0 {name=l317 lab=topn}
C {devices/lab_pin.sym} 3100 310 0 0 {name=l318 lab=na2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3220 380 0 0 {name=MRna2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3240 350 0 0 {name=l319 lab=vref}
C {devices/lab_pin.sym} 3200 380 0 0 {name=l320 lab=nbn2}
C {devices/lab_pin.sym} 3240 410 0 0 {name=l321 lab=na2}
C {devices/lab_pin.sym} 3240 380 0 0 {name=l322 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3220 480 0 0 {name=MSna2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3240 450 0 0 {name=l323 lab=na2}
C {devices/lab_pin.sym} 3200 480 0 0 {name=l324 lab=bn[2]}
C {devices/lab_pin.sym} 3240 510 0 0 {name=l325 lab=vss}
C {devices/lab_pin.sym} 3240 480 0 0 {name=l326 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 610 0 0 {name=Cnb2[3:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 580 0 0 {name=l327 lab=topn}
C {devices/lab_pin.sym} 3100 640 0 0 {name=l328 lab=nb2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3220 710 0 0 {name=MRnb2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3240 680 0 0 {name=l329 lab=vref}
C {devices/lab_pin.sym} 3200 710 0 0 {name=l330 lab=bp[2]}
C {devices/lab_pin.sym} 3240 740 0 0 {name=l331 lab=nb2}
C {devices/lab_pin.sym} 3240 710 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3220 810 0 0 {name=MSnb2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3240 780 0 0 {name=l333 lab=nb2}
C {devices/lab_pin.sym} 3200 810 0 0 {name=l334 lab=nbp2}
C {devices/lab_pin.sym} 3240 840 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 3240 810 0 0 {name=l336 lab=vss}
T {step 7: 2 units, bit 1} 3800 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -620 0 0 {name=MIP1p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -590 0 0 {name=l337 lab=nbp1}
C {devices/lab_pin.sym} 3780 -620 0 0 {name=l338 lab=bp[1]}
C {devices/lab_pin.sym} 3820 -650 0 0 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 3820 -620 0 0 {name=l340 lab=vdd}
T {nbp1 = !bp[1]; W 1/0.5 for the driver gates of this step} 3860 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -520 0 0 {name=MIN1p L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -550 0 0 {name=l341 lab=nbp1}
C {devices/lab_pin.sym} 3780 -520 0 0 {name=l342 lab=bp[1]}
C {devices/lab_pin.sym} 3820 -490 0 0 {name=l343 lab=vss}
C {devices/lab_pin.sym} 3820 -520 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -620 0 0 {name=MIP1n L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 -590 0 0 {name=l345 lab=nbn1}
C {devices/lab_pin.sym} 4080 -620 0 0 {name=l346 lab=bn[1]}
C {devices/lab_pin.sym} 4120 -650 0 0 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 4120 -620 0 0 {name=l348 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -520 0 0 {name=MIN1n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 -550 0 0 {name=l349 lab=nbn1}
C {devices/lab_pin.sym} 4080 -520 0 0 {name=l350 lab=bn[1]}
C {devices/lab_pin.sym} 4120 -490 0 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 4120 -520 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -380 0 0 {name=Cpa1[1:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 -410 0 0 {name=l353 lab=topp}
C {devices/lab_pin.sym} 3800 -350 0 0 {name=l354 lab=pa1}
T {2 unit half-caps, reset to vref} 3840 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 -280 0 0 {name=MRpa1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3940 -310 0 0 {name=l355 lab=vref}
C {devices/lab_pin.sym} 3900 -280 0 0 {name=l356 lab=nbp1}
C {devices/lab_pin.sym} 3940 -250 0 0 {name=l357 lab=pa1}
C {devices/lab_pin.sym} 3940 -280 0 0 {name=l358 lab=vss}
T {to vref, lvt W 0.42: tau <= 0.4 ns at ss_cold on 2 units} 3980 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3920 -180 0 0 {name=MSpa1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3940 -210 0 0 {name=l359 lab=pa1}
C {devices/lab_pin.sym} 3900 -180 0 0 {name=l360 lab=bp[1]}
C {devices/lab_pin.sym} 3940 -150 0 0 {name=l361 lab=vss}
C {devices/lab_pin.sym} 3940 -180 0 0 {name=l362 lab=vss}
T {to vss W 0.42} 3980 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -50 0 0 {name=Cpb1[1:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 -80 0 0 {name=l363 lab=topp}
C {devices/lab_pin.sym} 3800 -20 0 0 {name=l364 lab=pb1}
T {2 unit half-caps, reset to vss} 3840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 50 0 0 {name=MRpb1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3940 20 0 0 {name=l365 lab=vref}
C {devices/lab_pin.sym} 3900 50 0 0 {name=l366 lab=bn[1]}
C {devices/lab_pin.sym} 3940 80 0 0 {name=l367 lab=pb1}
C {devices/lab_pin.sym} 3940 50 0 0 {name=l368 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3920 150 0 0 {name=MSpb1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3940 120 0 0 {name=l369 lab=pb1}
C {devices/lab_pin.sym} 3900 150 0 0 {name=l370 lab=nbn1}
C {devices/lab_pin.sym} 3940 180 0 0 {name=l371 lab=vss}
C {devices/lab_pin.sym} 3940 150 0 0 {name=l372 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 280 0 0 {name=Cna1[1:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 250 0 0 {name=l373 lab=topn}
C {devices/lab_pin.sym} 3800 310 0 0 {name=l374 lab=na1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 380 0 0 {name=MRna1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3940 350 0 0 {name=l375 lab=vref}
C {devices/lab_pin.sym} 3900 380 0 0 {name=l376 lab=nbn1}
C {devices/lab_pin.sym} 3940 410 0 0 {name=l377 lab=na1}
C {devices/lab_pin.sym} 3940 380 0 0 {name=l378 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3920 480 0 0 {name=MSna1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3940 450 0 0 {name=l379 lab=na1}
C {devices/lab_pin.sym} 3900 480 0 0 {name=l380 lab=bn[1]}
C {devices/lab_pin.sym} 3940 510 0 0 {name=l381 lab=vss}
C {devices/lab_pin.sym} 3940 480 0 0 {name=l382 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 610 0 0 {name=Cnb1[1:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 580 0 0 {name=l383 lab=topn}
C {devices/lab_pin.sym} 3800 640 0 0 {name=l384 lab=nb1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 710 0 0 {name=MRnb1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3940 680 0 0 {name=l385 lab=vref}
C {devices/lab_pin.sym} 3900 710 0 0 {name=l386 lab=bp[1]}
C {devices/lab_pin.sym} 3940 740 0 0 {name=l387 lab=nb1}
C {devices/lab_pin.sym} 3940 710 0 0 {name=l388 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3920 810 0 0 {name=MSnb1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3940 780 0 0 {name=l389 lab=nb1}
C {devices/lab_pin.sym} 3900 810 0 0 {name=l390 lab=nbp1}
C {devices/lab_pin.sym} 3940 840 0 0 {name=l391 lab=vss}
C {devices/lab_pin.sym} 3940 810 0 0 {name=l392 lab=vss}
T {step 8: 1 units, bit 0} 4500 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -620 0 0 {name=MIP0p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -590 0 0 {name=l393 lab=nbp0}
C {devices/lab_pin.sym} 4480 -620 0 0 {name=l394 lab=bp[0]}
C {devices/lab_pin.sym} 4520 -650 0 0 {name=l395 lab=vdd}
C {devices/lab_pin.sym} 4520 -620 0 0 {name=l396 lab=vdd}
T {nbp0 = !bp[0]; W 1/0.5 for the driver gates of this step} 4560 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -520 0 0 {name=MIN0p L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -550 0 0 {name=l397 lab=nbp0}
C {devices/lab_pin.sym} 4480 -520 0 0 {name=l398 lab=bp[0]}
C {devices/lab_pin.sym} 4520 -490 0 0 {name=l399 lab=vss}
C {devices/lab_pin.sym} 4520 -520 0 0 {name=l400 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -620 0 0 {name=MIP0n L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -590 0 0 {name=l401 lab=nbn0}
C {devices/lab_pin.sym} 4780 -620 0 0 {name=l402 lab=bn[0]}
C {devices/lab_pin.sym} 4820 -650 0 0 {name=l403 lab=vdd}
C {devices/lab_pin.sym} 4820 -620 0 0 {name=l404 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -520 0 0 {name=MIN0n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -550 0 0 {name=l405 lab=nbn0}
C {devices/lab_pin.sym} 4780 -520 0 0 {name=l406 lab=bn[0]}
C {devices/lab_pin.sym} 4820 -490 0 0 {name=l407 lab=vss}
C {devices/lab_pin.sym} 4820 -520 0 0 {name=l408 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 -380 0 0 {name=Cpa0 W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 -410 0 0 {name=l409 lab=topp}
C {devices/lab_pin.sym} 4500 -350 0 0 {name=l410 lab=pa0}
T {1 unit half-caps, reset to vref} 4540 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4620 -280 0 0 {name=MRpa0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4640 -310 0 0 {name=l411 lab=vref}
C {devices/lab_pin.sym} 4600 -280 0 0 {name=l412 lab=nbp0}
C {devices/lab_pin.sym} 4640 -250 0 0 {name=l413 lab=pa0}
C {devices/lab_pin.sym} 4640 -280 0 0 {name=l414 lab=vss}
T {to vref, lvt W 0.42: tau <= 0.4 ns at ss_cold on 1 units} 4680 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 -180 0 0 {name=MSpa0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4640 -210 0 0 {name=l415 lab=pa0}
C {devices/lab_pin.sym} 4600 -180 0 0 {name=l416 lab=bp[0]}
C {devices/lab_pin.sym} 4640 -150 0 0 {name=l417 lab=vss}
C {devices/lab_pin.sym} 4640 -180 0 0 {name=l418 lab=vss}
T {to vss W 0.42} 4680 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 -50 0 0 {name=Cpb0 W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 -80 0 0 {name=l419 lab=topp}
C {devices/lab_pin.sym} 4500 -20 0 0 {name=l420 lab=pb0}
T {1 unit half-caps, reset to vss} 4540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4620 50 0 0 {name=MRpb0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4640 20 0 0 {name=l421 lab=vref}
C {devices/lab_pin.sym} 4600 50 0 0 {name=l422 lab=bn[0]}
C {devices/lab_pin.sym} 4640 80 0 0 {name=l423 lab=pb0}
C {devices/lab_pin.sym} 4640 50 0 0 {name=l424 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4620 150 0 0 {name=MSpb0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4640 120 0 0 {name=l425 lab=pb0}
C {devices/lab_pin.sym} 4600 150 0 0 {name=l426 lab=nbn0}
C {devices/lab_pin.sym} 4640 180 0 0 {name=l427 lab=vss}
C {devices/lab_pin.sym} 4640 150 0 0 {name=l428 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 280 0 0 {name=Cna0 W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 250 0 0 {name=l429 lab=topn}
C {devices/lab_pin.sym} 4500 310 0 0 {name=l430 lab=na0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4620 380 0 0 {name=MRna0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4640 350 0 0 {name=l431 lab=vref}
C {devices/lab_pin.sym} 4600 380 0 0 {name=l432 lab=nbn0}
C {devices/lab_pin.sym} 4640 410 0 0 {name=l433 lab=na0}
C {devices/lab_pin.sym} 4640 380 0 0 {name=l434 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4620 480 0 0 {name=MSna0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4640 450 0 0 {name=l435 lab=na0}
C {devices/lab_pin.sym} 4600 480 0 0 {name=l436 lab=bn[0]}
C {devices/lab_pin.sym} 4640 510 0 0 {name=l437 lab=vss}
C {devices/lab_pin.sym} 4640 480 0 0 {name=l438 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 610 0 0 {name=Cnb0 W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 580 0 0 {name=l439 lab=topn}
C {devices/lab_pin.sym} 4500 640 0 0 {name=l440 lab=nb0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4620 710 0 0 {name=MRnb0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4640 680 0 0 {name=l441 lab=vref}
C {devices/lab_pin.sym} 4600 710 0 0 {name=l442 lab=bp[0]}
C {devices/lab_pin.sym} 4640 740 0 0 {name=l443 lab=nb0}
C {devices/lab_pin.sym} 4640 710 0 0 {name=l444 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4620 810 0 0 {name=MSnb0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4640 780 0 0 {name=l445 lab=nb0}
C {devices/lab_pin.sym} 4600 810 0 0 {name=l446 lab=nbp0}
C {devices/lab_pin.sym} 4640 840 0 0 {name=l447 lab=vss}
C {devices/lab_pin.sym} 4640 810 0 0 {name=l448 lab=vss}
T {fixed cap: 13 units per side to vss (full scale 1.236 Vpp at tt and 1.213 at ff_hot with the estimated top-plate wiring)} 5200 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 -380 0 0 {name=CFP[12:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 5200 -410 0 0 {name=l449 lab=topp}
C {devices/lab_pin.sym} 5200 -350 0 0 {name=l450 lab=vss}
T {13 unit half-caps, P side} 5240 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 -50 0 0 {name=CFN[12:0] W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 5200 -80 0 0 {name=l451 lab=topn}
C {devices/lab_pin.sym} 5200 -20 0 0 {name=l452 lab=vss}
T {13 unit half-caps, N side} 5240 -70 0 0 0.2 0.2 {}
T {top-plate wiring of the array, estimated (not a device; it goes once the array is drawn and extracted)} 5700 -700 0 0 0.3 0.3 {}
C {devices/capa.sym} 5700 -380 0 0 {name=CWP m=1 value=40f}
C {devices/lab_pin.sym} 5700 -410 0 0 {name=l453 lab=topp}
C {devices/lab_pin.sym} 5700 -350 0 0 {name=l454 lab=vss}
T {40 fF: 17 met4 row straps over the gaps between units and a spine (design notes)} 5740 -400 0 0 0.2 0.2 {}
C {devices/capa.sym} 5700 -50 0 0 {name=CWN m=1 value=40f}
C {devices/lab_pin.sym} 5700 -80 0 0 {name=l455 lab=topn}
C {devices/lab_pin.sym} 5700 -20 0 0 {name=l456 lab=vss}
T {40 fF, mirrored} 5740 -70 0 0 0.2 0.2 {}
