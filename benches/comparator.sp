* comparator bench: the comparator pair dunsar_comppair at 10 uV and 0.1 mV from each comparator's own
* trip point, A and B clocked in turn at the channel's rate.
* Three pairs, each on its own input at vcm: x1 at trip + 10 uV, x2 at trip - 10 uV, x3 at trip + 0.1 mV,
* where trip is the differential input at which that comparator's decision turns (design review R4 and
* the architecture's clock-to-ready budget mean the input the latch sees, not the input pins: the drawn
* pair's comparators trip at about +1.3 to +1.7 mV at code 32 with biasn = 1). In each 5 ns A evaluates for
* 2.4 ns, then B (a comparator of the pair decides every other step of the asynchronous conversion,
* about every 5 ns at ss_cold); 8 decisions of each comparator. A select signal gives each pair A's
* input while A decides and B's while B decides; it switches 2.4 ns after each clock edge, when the
* deciding comparator has latched and the other is still in reset.
* The control section first finds A's and B's trip points at this corner: a four-way search, the three
* pairs at three trial inputs in each transient of three slots (same clocking and step as the
* measurement), the decisions of the third slot read; eight transients on [-10 mV, +10 mV]: 0.3 uV.
* The third slot, not the first: the first decision after the operating point (clock low for ever)
* trips about 0.09 mV higher than the clocked ones at tt, the second is within about 3 uV of the
* steady state, the third in it. Then one transient of 9 slots for the measurement; the first slot
* starts the clocking and only slots 2 to 9 are measured (8 decisions of each comparator).
* At ss_cold a decision 10 uV from the trip point takes about 2 ns, and each such decision moves the
* next one's trip point towards outp (more than 10 uV over eight decisions; the same with reltol 1e-5
* and vntol 1 nV, so not the solver): x2 then decides outp or late, and t_ready_ns is not printed.
* Prints trip_a_mv, trip_b_mv (the trip points); both_high_ns: total time both outputs of any
* comparator are above vdd/2 together over the whole transient (one-hot, design review R4);
* t_ready_ns: the slowest clock edge to the pair's ready (rdy_a, rdy_b, its own NOR and inverter) of
* x1 and x2 (10 uV); t_ready_100uv_ns: the same for x3 (budget 1.2 ns at ss_cold); wrong_decisions:
* decisions of slots 2 to 9 that went against the input's sign (x1 and x3 outp, x2 outn; rails read
* 2.4 ns after each edge) or whose ready did not rise before the comparator's clock fell. A trip point
* not bracketed by the search prints no figure; a wrong or late decision of x1 or x2 prints no
* t_ready_ns, one of x3 no t_ready_100uv_ns (the input did not stay on its side of the trip point).
* both_high_ns stands for any small input near the trip point.
* Measurements in the control block (a .meas line would rerun the transient).
* The pair is a leaf cell that signoff supplies: its extraction (capacitance only) from the layout.
.option num_threads=1
.param tper=5n thigh=2.4n
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vclka clka 0 pulse(0 {vdd} 0.5n 50p 50p {thigh} {tper})
vclkb clkb 0 pulse(0 {vdd} {0.5n + tper/2} 50p 50p {thigh} {tper})
* select: 0 while A decides, 1 while B decides; edges 2.4 ns after each clock edge (from 2.90 to 2.95 ns,
* while A's clock is high and latched and B's is low)
vsel sel 0 pulse(0 1 {0.5n + thigh} 50p 50p {tper/2 - 50p} {tper})
* trim code 32 with biasn = 1: 32 units on each integration node (at code 31 or 32 alone the trim adds
* half a step); the layout's own offset is left in and found by the search
vbiasn biasn 0 {vdd}
vbiasp biasp 0 0
vt5 t5 0 {vdd}
vt1 t1 0 0
* differential inputs of pair k while A (vak) and while B (vbk) decides; the control section sets them
* to trip + d1, d2, d3
.param d1=10u d2=-10u d3=100u
va1 ia1 0 {d1}
vb1 ib1 0 {d1}
va2 ia2 0 {d2}
vb2 ib2 0 {d2}
va3 ia3 0 {d3}
vb3 ib3 0 {d3}
bd1 dd1 0 v = v(ia1)*(1 - v(sel)) + v(ib1)*v(sel)
bd2 dd2 0 v = v(ia2)*(1 - v(sel)) + v(ib2)*v(sel)
bd3 dd3 0 v = v(ia3)*(1 - v(sel)) + v(ib3)*v(sel)
e1p inp1 cm dd1 0 0.5
e1n inn1 cm dd1 0 -0.5
e2p inp2 cm dd2 0 0.5
e2n inn2 cm dd2 0 -0.5
e3p inp3 cm dd3 0 0.5
e3n inn3 cm dd3 0 -0.5
x1 inp1 inn1 clka clkb biasn biasp biasn biasp t5 t1 t1 t1 t1 t1 t5 t1 t1 t1 t1 t1 ap1 an1 bp1 bn1 ra1 rb1 vdd 0 dunsar_comppair
x2 inp2 inn2 clka clkb biasn biasp biasn biasp t5 t1 t1 t1 t1 t1 t5 t1 t1 t1 t1 t1 ap2 an2 bp2 bn2 ra2 rb2 vdd 0 dunsar_comppair
x3 inp3 inn3 clka clkb biasn biasp biasn biasp t5 t1 t1 t1 t1 t1 t5 t1 t1 t1 t1 t1 ap3 an3 bp3 bn3 ra3 rb3 vdd 0 dunsar_comppair
* load: a bit cell input on each output, about 4 fF; the ready outputs drive four set gates of the SAR
cap1 ap1 0 4f
can1 an1 0 4f
cbp1 bp1 0 4f
cbn1 bn1 0 4f
cap2 ap2 0 4f
can2 an2 0 4f
cbp2 bp2 0 4f
cbn2 bn2 0 4f
cap3 ap3 0 4f
can3 an3 0 4f
cbp3 bp3 0 4f
cbn3 bn3 0 4f
cra1 ra1 0 8f
crb1 rb1 0 8f
cra2 ra2 0 8f
crb2 rb2 0 8f
cra3 ra3 0 8f
crb3 rb3 0 8f
* probes (no load): bh = number of comparators with both outputs above vdd/2; both = the highest
* lower output of any comparator
bbh bh 0 v = (min(v(ap1), v(an1)) > {vdd}/2 ? 1 : 0) + (min(v(bp1), v(bn1)) > {vdd}/2 ? 1 : 0)
+ + (min(v(ap2), v(an2)) > {vdd}/2 ? 1 : 0) + (min(v(bp2), v(bn2)) > {vdd}/2 ? 1 : 0)
+ + (min(v(ap3), v(an3)) > {vdd}/2 ? 1 : 0) + (min(v(bp3), v(bn3)) > {vdd}/2 ? 1 : 0)
bboth both 0 v = max(max(max(min(v(ap1), v(an1)), min(v(bp1), v(bn1))), max(min(v(ap2), v(an2)), min(v(bp2), v(bn2)))),
+ max(min(v(ap3), v(an3)), min(v(bp3), v(bn3))))
* step limit 20 ps (the 5 ps that the print step set by default cost four times as much; at ss_cold
* the same trip points within 1 uV and the same decisions, design notes)
.tran 5p 45.5n 0 20p
.save v(vdd) v(clka) v(clkb) v(ra1) v(rb1) v(ra2) v(rb2) v(ra3) v(rb3) v(bh) v(both)
+ v(ap1) v(an1) v(bp1) v(bn1) v(ap2) v(an2) v(bp2) v(bn2) v(ap3) v(an3) v(bp3) v(bn3)
.control
set num_threads=1
* trip points of A (sa_*) and B (sb_*): in each transient pairs 1, 2, 3 take the quarter points of the
* present interval; the decision is outp when v(outp) > v(outn) 2.4 ns after the third slot's edge
* (monotone in the input), so the trip lies in the quarter below the lowest trial that decides outp
let sa_lo = -10m
let sa_hi = 10m
let sb_lo = -10m
let sb_hi = 10m
let s_edge = 25u
repeat 8
  let sa_q = (sa_hi - sa_lo) / 4
  let sb_q = (sb_hi - sb_lo) / 4
  let sa_1 = sa_lo + sa_q
  let sa_2 = sa_lo + 2 * sa_q
  let sa_3 = sa_lo + 3 * sa_q
  let sb_1 = sb_lo + sb_q
  let sb_2 = sb_lo + 2 * sb_q
  let sb_3 = sb_lo + 3 * sb_q
  alter va1 dc = $&sa_1
  alter va2 dc = $&sa_2
  alter va3 dc = $&sa_3
  alter vb1 dc = $&sb_1
  alter vb2 dc = $&sb_2
  alter vb3 dc = $&sb_3
  tran 5p 15.45n 0 20p
  meas tran pa1 find v(ap1) at=12.9n
  meas tran na1 find v(an1) at=12.9n
  meas tran pa2 find v(ap2) at=12.9n
  meas tran na2 find v(an2) at=12.9n
  meas tran pa3 find v(ap3) at=12.9n
  meas tran na3 find v(an3) at=12.9n
  meas tran pb1 find v(bp1) at=15.4n
  meas tran nb1 find v(bn1) at=15.4n
  meas tran pb2 find v(bp2) at=15.4n
  meas tran nb2 find v(bn2) at=15.4n
  meas tran pb3 find v(bp3) at=15.4n
  meas tran nb3 find v(bn3) at=15.4n
  if pa1 gt na1
    let sa_hi = sa_1
  else
    if pa2 gt na2
      let sa_lo = sa_1
      let sa_hi = sa_2
    else
      if pa3 gt na3
        let sa_lo = sa_2
        let sa_hi = sa_3
      else
        let sa_lo = sa_3
      end
    end
  end
  if pb1 gt nb1
    let sb_hi = sb_1
  else
    if pb2 gt nb2
      let sb_lo = sb_1
      let sb_hi = sb_2
    else
      if pb3 gt nb3
        let sb_lo = sb_2
        let sb_hi = sb_3
      else
        let sb_lo = sb_3
      end
    end
  end
  destroy all
end
let trip_a = (sa_lo + sa_hi) / 2
let trip_b = (sb_lo + sb_hi) / 2
* bracketed: the trip lies inside the first interval, away from its ends
let s_oka = (trip_a gt (s_edge - 10m)) and (trip_a lt (10m - s_edge))
let s_ok = s_oka and (trip_b gt (s_edge - 10m)) and (trip_b lt (10m - s_edge))
let trip_a_mv = trip_a * 1e3
let trip_b_mv = trip_b * 1e3
print trip_a_mv
print trip_b_mv
* the measurement: each pair at trip + d1, d2, d3
let s_v = trip_a + 10u
alter va1 dc = $&s_v
let s_v = trip_b + 10u
alter vb1 dc = $&s_v
let s_v = trip_a - 10u
alter va2 dc = $&s_v
let s_v = trip_b - 10u
alter vb2 dc = $&s_v
let s_v = trip_a + 100u
alter va3 dc = $&s_v
let s_v = trip_b + 100u
alter vb3 dc = $&s_v
run
let vh = v(vdd)[0] / 2
meas tran both_high_s integ v(bh) from=0 to=45.5n
meas tran both_peak max v(both) from=0 to=45.5n
let both_high_ns = both_high_s * 1e9
let tr10 = 0
let tr100 = 0
let wrong10 = 0
let wrong100 = 0
let k = 2
repeat 8
  let tda = (k - 1) * 5n + 0.45n
  let tdb = (k - 1) * 5n + 2.95n
  let tea = tda + 2.55n
  let teb = tdb + 2.55n
  let tra = (k - 1) * 5n + 2.9n
  let trb = (k - 1) * 5n + 5.4n
  meas tran pa1 find v(ap1) at=$&tra
  meas tran na1 find v(an1) at=$&tra
  meas tran pa2 find v(ap2) at=$&tra
  meas tran na2 find v(an2) at=$&tra
  meas tran pa3 find v(ap3) at=$&tra
  meas tran na3 find v(an3) at=$&tra
  meas tran pb1 find v(bp1) at=$&trb
  meas tran nb1 find v(bn1) at=$&trb
  meas tran pb2 find v(bp2) at=$&trb
  meas tran nb2 find v(bn2) at=$&trb
  meas tran pb3 find v(bp3) at=$&trb
  meas tran nb3 find v(bn3) at=$&trb
  let wrong10 = wrong10 + (pa1 le na1) + (pa2 ge na2) + (pb1 le nb1) + (pb2 ge nb2)
  let wrong100 = wrong100 + (pa3 le na3) + (pb3 le nb3)
  meas tran ma1 max v(ra1) from=$&tda to=$&tea
  if ma1 gt vh
    meas tran ta1 trig v(clka) val=$&vh rise=$&k targ v(ra1) val=$&vh rise=1 td=$&tda
    if ta1 gt tr10
      let tr10 = ta1
    end
  else
    let wrong10 = wrong10 + 1
  end
  meas tran ma2 max v(ra2) from=$&tda to=$&tea
  if ma2 gt vh
    meas tran ta2 trig v(clka) val=$&vh rise=$&k targ v(ra2) val=$&vh rise=1 td=$&tda
    if ta2 gt tr10
      let tr10 = ta2
    end
  else
    let wrong10 = wrong10 + 1
  end
  meas tran ma3 max v(ra3) from=$&tda to=$&tea
  if ma3 gt vh
    meas tran ta3 trig v(clka) val=$&vh rise=$&k targ v(ra3) val=$&vh rise=1 td=$&tda
    if ta3 gt tr100
      let tr100 = ta3
    end
  else
    let wrong100 = wrong100 + 1
  end
  meas tran mb1 max v(rb1) from=$&tdb to=$&teb
  if mb1 gt vh
    meas tran tb1 trig v(clkb) val=$&vh rise=$&k targ v(rb1) val=$&vh rise=1 td=$&tdb
    if tb1 gt tr10
      let tr10 = tb1
    end
  else
    let wrong10 = wrong10 + 1
  end
  meas tran mb2 max v(rb2) from=$&tdb to=$&teb
  if mb2 gt vh
    meas tran tb2 trig v(clkb) val=$&vh rise=$&k targ v(rb2) val=$&vh rise=1 td=$&tdb
    if tb2 gt tr10
      let tr10 = tb2
    end
  else
    let wrong10 = wrong10 + 1
  end
  meas tran mb3 max v(rb3) from=$&tdb to=$&teb
  if mb3 gt vh
    meas tran tb3 trig v(clkb) val=$&vh rise=$&k targ v(rb3) val=$&vh rise=1 td=$&tdb
    if tb3 gt tr100
      let tr100 = tb3
    end
  else
    let wrong100 = wrong100 + 1
  end
  let k = k + 1
end
let wrong_decisions = wrong10 + wrong100
print wrong_decisions
let t_ready_ns = tr10 * 1e9
let t_ready_100uv_ns = tr100 * 1e9
if s_ok
  print both_high_ns
  echo both_peak_v = $&both_peak
else
  echo comparator: a trip point was not bracketed by the search: no both_high figure
end
if s_ok and (wrong10 eq 0)
  print t_ready_ns
else
  echo comparator: x1 or x2 wrong or late $&wrong10 times: no t_ready_ns figure
end
if s_ok and (wrong100 eq 0)
  print t_ready_100uv_ns
else
  echo comparator: x3 wrong or late $&wrong100 times: no t_ready_100uv_ns figure
end
.endc
.end
