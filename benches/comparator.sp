* comparator bench: the comparator pair dunsar_comppair at a 10 uV and a 0.1 mV differential input,
* A and B clocked in turn at the channel's rate.
* Three pairs, each on its own input at vcm: x1 at +10 uV, x2 at -10 uV, x3 at +0.1 mV. In each 5 ns
* A evaluates for 2.4 ns, then B (a comparator of the pair decides every other step of the
* asynchronous conversion, about every 5 ns at ss_cold); 8 decisions of each comparator.
* Prints both_high_ns: total time both outputs of any comparator are above vdd/2 together (one-hot,
* design review R4); t_ready_ns: the slowest clock edge to the pair's ready (rdy_a, rdy_b, its own
* NOR and inverter) of x1 and x2 (10 uV); t_ready_100uv_ns: the same for x3 (budget 1.2 ns at
* ss_cold). One transient; measurements in the control block (a .meas line would rerun it).
* The pair is a leaf cell that signoff supplies: its extraction (capacitance only) from the layout.
.option num_threads=1
.param tper=5n thigh=2.4n
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vclka clka 0 pulse(0 {vdd} 0.5n 50p 50p {thigh} {tper})
vclkb clkb 0 pulse(0 {vdd} {0.5n + tper/2} 50p 50p {thigh} {tper})
* trim code 32 with cal = 1: 32 units on each integration node, so the nominal offset is zero and the
* inputs below are what the latch sees (at code 31 or 32 alone the trim adds half a step, 0.7 mV)
vcal cal 0 {vdd}
vt5 t5 0 {vdd}
vt1 t1 0 0
.param d1=10u d2=-10u d3=100u
e1p inp1 cm vdd 0 {d1/2/vdd}
e1n inn1 cm vdd 0 {-d1/2/vdd}
e2p inp2 cm vdd 0 {d2/2/vdd}
e2n inn2 cm vdd 0 {-d2/2/vdd}
e3p inp3 cm vdd 0 {d3/2/vdd}
e3n inn3 cm vdd 0 {-d3/2/vdd}
x1 inp1 inn1 clka clkb cal t5 t1 t1 t1 t1 t1 t5 t1 t1 t1 t1 t1 ap1 an1 bp1 bn1 ra1 rb1 vdd 0 dunsar_comppair
x2 inp2 inn2 clka clkb cal t5 t1 t1 t1 t1 t1 t5 t1 t1 t1 t1 t1 ap2 an2 bp2 bn2 ra2 rb2 vdd 0 dunsar_comppair
x3 inp3 inn3 clka clkb cal t5 t1 t1 t1 t1 t1 t5 t1 t1 t1 t1 t1 ap3 an3 bp3 bn3 ra3 rb3 vdd 0 dunsar_comppair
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
.tran 5p 40.5n
.save v(vdd) v(clka) v(clkb) v(ra1) v(rb1) v(ra2) v(rb2) v(ra3) v(rb3) v(bh) v(both)
.control
set num_threads=1
run
let vh = v(vdd)[0] / 2
meas tran both_high_s integ v(bh) from=0 to=40.5n
meas tran both_peak max v(both) from=0 to=40.5n
let both_high_ns = both_high_s * 1e9
print both_high_ns
echo both_peak_v = $&both_peak
let tr10 = 0
let tr100 = 0
let k = 1
repeat 8
  let tda = (k - 1) * 5n + 0.45n
  let tdb = (k - 1) * 5n + 2.95n
  meas tran ta1 trig v(clka) val=$&vh rise=$&k targ v(ra1) val=$&vh rise=1 td=$&tda
  meas tran ta2 trig v(clka) val=$&vh rise=$&k targ v(ra2) val=$&vh rise=1 td=$&tda
  meas tran ta3 trig v(clka) val=$&vh rise=$&k targ v(ra3) val=$&vh rise=1 td=$&tda
  meas tran tb1 trig v(clkb) val=$&vh rise=$&k targ v(rb1) val=$&vh rise=1 td=$&tdb
  meas tran tb2 trig v(clkb) val=$&vh rise=$&k targ v(rb2) val=$&vh rise=1 td=$&tdb
  meas tran tb3 trig v(clkb) val=$&vh rise=$&k targ v(rb3) val=$&vh rise=1 td=$&tdb
  if ta1 gt tr10
    let tr10 = ta1
  end
  if ta2 gt tr10
    let tr10 = ta2
  end
  if tb1 gt tr10
    let tr10 = tb1
  end
  if tb2 gt tr10
    let tr10 = tb2
  end
  if ta3 gt tr100
    let tr100 = ta3
  end
  if tb3 gt tr100
    let tr100 = tb3
  end
  let k = k + 1
end
let t_ready_ns = tr10 * 1e9
let t_ready_100uv_ns = tr100 * 1e9
print t_ready_ns
print t_ready_100uv_ns
.endc
.end
