* pair bench: dunsar_comppair at a 0.1 mV differential input, A and B clocked in turn at the channel's rate
* Both comparators see inp/inn at vcm +- 50 uV. clk_a and clk_b are high in turn, 2.4 ns each, 5 ns period
* (A evaluates while B resets); six decisions each. Trims at code 32 (100000) with cal = 1: 32 units on each
* integration node, so the nominal offset is zero and the 0.1 mV is what the latches see.
* Prints t_ready_ns: the slowest clock edge (vdd/2) to rdy_a or rdy_b rising through vdd/2
* (budget 1.2 ns, the architecture's clock to ready).
.option num_threads=1
.param tper=5n thigh=2.4n din=100u
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ep inp cm vdd 0 {din/2/vdd}
en inn cm vdd 0 {-din/2/vdd}
vclka clk_a 0 pulse(0 {vdd} 0.5n 50p 50p {thigh} {tper})
vclkb clk_b 0 pulse(0 {vdd} 3.0n 50p 50p {thigh} {tper})
vcal cal 0 {vdd}
vt5 t5 0 {vdd}
vt0 t0 0 0
x1 inp inn clk_a clk_b cal t5 t0 t0 t0 t0 t0 t5 t0 t0 t0 t0 t0 a_p a_n b_p b_n rdy_a rdy_b vdd 0 dunsar_comppair
* loads: a bit-cell input on each rail, the sequencer's input on each ready
cap a_p 0 2f
can a_n 0 2f
cbp b_p 0 2f
cbn b_n 0 2f
cra rdy_a 0 5f
crb rdy_b 0 5f
.tran 5p 30.5n
.save v(vdd) v(clk_a) v(clk_b) v(rdy_a) v(rdy_b) v(a_p) v(a_n) v(b_p) v(b_n)
.control
set num_threads=1
run
let vh = v(vdd)[0] / 2
let tr = 0
let k = 1
repeat 6
  let tda = (k - 1) * 5n + 0.45n
  let tdb = (k - 1) * 5n + 2.95n
  meas tran ta trig v(clk_a) val=$&vh rise=$&k targ v(rdy_a) val=$&vh rise=1 td=$&tda
  meas tran tb trig v(clk_b) val=$&vh rise=$&k targ v(rdy_b) val=$&vh rise=1 td=$&tdb
  if ta gt tr
    let tr = ta
  end
  if tb gt tr
    let tr = tb
  end
  let k = k + 1
end
let t_ready_ns = tr * 1e9
print t_ready_ns
.endc
.end
