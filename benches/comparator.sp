* comparator bench: dunsar_comp at a 10 uV and a 0.1 mV differential input, clocked at the channel's rate
* Three comparators, each on its own input at vcm: x1 at +10 uV, x2 at -10 uV, x3 at +0.1 mV.
* Clock: 5 ns period, 2.45 ns evaluate (clk high), 8 decisions: a comparator of the pair decides
* every other step of the asynchronous conversion, about every 5 ns at ss_cold.
* Prints both_high_ns: total time both outputs of x1 or x2 or x3 are above vdd/2 together (one-hot,
* design review R4); t_ready_ns: the slowest clock edge to ready (outp or outn above vdd/2) of x1 and
* x2 (10 uV); t_ready_100uv_ns: the same for x3 (budget 1.2 ns at ss_cold).
.option num_threads=1
.param tper=5n thigh=2.4n
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p {thigh} {tper})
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
x1 inp1 inn1 clk cal op1 on1 t5 t1 t1 t1 t1 t1 vdd 0 dunsar_comp
x2 inp2 inn2 clk cal op2 on2 t5 t1 t1 t1 t1 t1 vdd 0 dunsar_comp
x3 inp3 inn3 clk cal op3 on3 t5 t1 t1 t1 t1 t1 vdd 0 dunsar_comp
* load: the pair's ready gate and a bit cell input, about 4 fF per output
cp1 op1 0 4f
cn1 on1 0 4f
cp2 op2 0 4f
cn2 on2 0 4f
cp3 op3 0 4f
cn3 on3 0 4f
* probes (no load): ready = the higher output; both = the lower output; bh = 1 while both are high
brdy1 rdy1 0 v = max(v(op1), v(on1))
brdy2 rdy2 0 v = max(v(op2), v(on2))
brdy3 rdy3 0 v = max(v(op3), v(on3))
bbh bh 0 v = (min(v(op1), v(on1)) > {vdd}/2 ? 1 : 0) + (min(v(op2), v(on2)) > {vdd}/2 ? 1 : 0) + (min(v(op3), v(on3)) > {vdd}/2 ? 1 : 0)
bboth both 0 v = max(max(min(v(op1), v(on1)), min(v(op2), v(on2))), min(v(op3), v(on3)))
.tran 5p 40.5n
.save v(vdd) v(clk) v(rdy1) v(rdy2) v(rdy3) v(bh) v(both) v(op1) v(on1) v(op2) v(on2)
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
  let tdk = (k - 1) * 5n + 0.45n
  meas tran ta trig v(clk) val=$&vh rise=$&k targ v(rdy1) val=$&vh rise=1 td=$&tdk
  meas tran tb trig v(clk) val=$&vh rise=$&k targ v(rdy2) val=$&vh rise=1 td=$&tdk
  meas tran tc trig v(clk) val=$&vh rise=$&k targ v(rdy3) val=$&vh rise=1 td=$&tdk
  if ta gt tr10
    let tr10 = ta
  end
  if tb gt tr10
    let tr10 = tb
  end
  if tc gt tr100
    let tr100 = tc
  end
  let k = k + 1
end
let t_ready_ns = tr10 * 1e9
let t_ready_100uv_ns = tr100 * 1e9
print t_ready_ns
print t_ready_100uv_ns
.endc
.end
