v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dunsar_bootsw: bootstrapped NMOS switch, in -> out closed while en = 1 (sampler, and `short`).} -400 -700 0 0 0.3 0.3 {}
T {Track: cb (bottom yb at in, top xt at in + ~0.9 vdd) drives gt; hold: cb recharged to vdd by mchg, gt pulled to vss.} -400 -670 0 0 0.25 0.25 {}
T {Turn-on: md precharges gt through mdis and min takes yb to the input; only then do mny let go and pg fall, so mpx joins cb to gt without pulling yb below vss (design notes, device_stress).} -400 -645 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 -560 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -520 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -600 -480 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -600 -440 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -400 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=MI1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -370 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -380 -430 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l4 lab=vdd}
T {enb = !en; W 2/1: drives mi2, mi4 and cq1 in ~50 ps} -340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=MI1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -150 0 0 {name=MI2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -120 0 0 {name=l9 lab=enr}
C {devices/lab_pin.sym} -420 -150 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} -380 -180 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -380 -150 0 0 {name=l12 lab=vdd}
T {enr = en buffered: drives cq2 and mi3; W 2/1 so cq2 does not kick it past the rails} -340 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -50 0 0 {name=MI2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -80 0 0 {name=l13 lab=enr}
C {devices/lab_pin.sym} -420 -50 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} -380 -20 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -380 -50 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 -150 0 0 {name=MI3P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -120 0 0 {name=l17 lab=enb2}
C {devices/lab_pin.sym} -820 -150 0 0 {name=l18 lab=enr}
C {devices/lab_pin.sym} -780 -180 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -780 -150 0 0 {name=l20 lab=vdd}
T {enb2 = enb two gates later: mny lets yb go only after gt has risen (yb would dip below vss), and grounds it only after gt has fallen} -740 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -50 0 0 {name=MI3N L=0.3 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -80 0 0 {name=l21 lab=enb2}
C {devices/lab_pin.sym} -820 -50 0 0 {name=l22 lab=enr}
C {devices/lab_pin.sym} -780 -20 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -780 -50 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 120 0 0 {name=CQ1 W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -400 90 0 0 {name=l25 lab=q1}
C {devices/lab_pin.sym} -400 150 0 0 {name=l26 lab=enb}
T {3x3 um (~19 fF): q1 = vdd + ~0.75 vdd against mchg's gate and the pump's junctions (below 2 vdd, so mq1/mq2 see < vdd)} -360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 260 0 0 {name=CQ2 W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -400 230 0 0 {name=l27 lab=q2}
C {devices/lab_pin.sym} -400 290 0 0 {name=l28 lab=enr}
T {1.5x1.5 um (~5 fF): q2 only has to exceed vdd + Vt to reset q1; small, so q2 - q1 stays below vdd} -360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 400 0 0 {name=MQ1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 370 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -420 400 0 0 {name=l30 lab=q2}
C {devices/lab_pin.sym} -380 430 0 0 {name=l31 lab=q1}
C {devices/lab_pin.sym} -380 400 0 0 {name=l32 lab=vss}
T {cross-coupled pair: each resets its node to vdd while the other is high; min size, only leakage to hold} -340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 500 0 0 {name=MQ2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 470 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -420 500 0 0 {name=l34 lab=q1}
C {devices/lab_pin.sym} -380 530 0 0 {name=l35 lab=q2}
C {devices/lab_pin.sym} -380 500 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 600 0 0 {name=MQC L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 570 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} -420 600 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} -380 630 0 0 {name=l89 lab=q1}
C {devices/lab_pin.sym} -380 600 0 0 {name=l90 lab=vss}
T {diode from vdd: holds q1 within a Vt of vdd while the pump is still charging at power-up (without it q2 - q1 reached 2.01 V at the first full-supply edge, ff_hot); off once q1 is pumped} -340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MCHG L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l38 lab=q1}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l39 lab=xt}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l40 lab=vss}
T {charges xt to vdd in hold (gate at ~1.75 vdd); W 2: tau ~ 0.2 ns on cb} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=CB W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l41 lab=xt}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l42 lab=yb}
T {14x14 um (~400 fF): about 7x the gate load on gt (msw ~40 fF + min, mpx, mnpg); gt starts from md, so boost ~0.93} 40 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNY L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l43 lab=yb}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l44 lab=enb2}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l46 lab=vss}
T {yb to vss in hold; lets go when min already conducts, so its gate edge pulls yb at most a few mV below vss} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MIN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 0 {name=l47 lab=in}
C {devices/lab_pin.sym} -20 50 0 0 {name=l48 lab=gt}
C {devices/lab_pin.sym} 20 80 0 0 {name=l49 lab=yb}
C {devices/lab_pin.sym} 20 50 0 0 {name=l50 lab=vss}
T {puts cb's bottom on the input in track; W 4 (yb load is cb in series with the xt side)} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPX L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l51 lab=gt}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l52 lab=pg}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l53 lab=xt}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l54 lab=xt}
T {connects xt to gt in track; n-well on xt; W 4 charges gt in ~0.1 ns} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MPP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l55 lab=pg}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l56 lab=md}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l58 lab=vdd}
T {holds pg at vdd until md (and gt behind it) is up; W 2 so gt rising under mpx does not lift pg far past vdd} 460 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MNPK L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l59 lab=pg}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l60 lab=md}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l61 lab=yb}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l62 lab=vss}
T {starts mpx once md has precharged gt (yb then held by min); min W, so pg falls late in md's rise} 460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MNPG L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 0 {name=l63 lab=pg}
C {devices/lab_pin.sym} 380 50 0 0 {name=l64 lab=gt}
C {devices/lab_pin.sym} 420 80 0 0 {name=l65 lab=yb}
C {devices/lab_pin.sym} 420 50 0 0 {name=l66 lab=vss}
T {keeps pg = yb in track so mpx sees -vdd, never more} 460 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l83 lab=pg}
C {devices/lab_pin.sym} 380 200 0 0 {name=l84 lab=en}
C {devices/lab_pin.sym} 420 170 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 420 200 0 0 {name=l86 lab=vdd}
T {raises pg as soon as en falls, so mpx lets go of gt and the sampling edge discharges gt alone; W 1 (W 0.5: THD -68 dBc at ff_cold)} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MDIS L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l67 lab=gt}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l69 lab=md}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l70 lab=vss}
T {gate at vdd, source on md: in track md = vdd so vds = gt - vdd; W 12, so gt follows md down on the falling en (W 8: vds 1.98 V at ss_cold)} 860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MI4P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l71 lab=md}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l72 lab=enb}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l74 lab=vdd}
T {md = !enb; W 4 precharges gt through mdis to vdd - Vt in ~0.1 ns, before pg falls} 860 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MI4N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l75 lab=md}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l76 lab=enb}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l78 lab=vss}
T {W 1: sets how fast gt falls; md cannot drop far below gt, so mdis stays within vdd} 860 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=MSW L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 20 0 0 {name=l79 lab=in}
C {devices/lab_pin.sym} 780 50 0 0 {name=l80 lab=gt}
C {devices/lab_pin.sym} 820 80 0 0 {name=l81 lab=out}
C {devices/lab_pin.sym} 820 50 0 0 {name=l82 lab=vss}
T {main switch, W 20 (4 fingers): Ron ~35 ohm at ss_cold (hand estimate); tau (50+35)x1.6 pF = 0.14 ns, 12.5 ns track is ~90 tau; THD -87 dBc at ss_cold (sampler bench)} 860 30 0 0 0.2 0.2 {}
