* pair bench: dunsar_comppair at 0.1 mV from each comparator's own trip point, A and B clocked in turn at
* the channel's rate
* Both comparators see inp/inn = vcm +- vd/2. clk_a and clk_b are high in turn, 2.4 ns each, 5 ns period
* (A evaluates while B resets). Trims at code 32 (100000) with cal = 1: 32 units on each integration
* node; the drawn pair's own offset (A and B trip at about +1.3 to +1.7 mV, a layout imbalance of about
* 0.9 fF) is left in, and vd is set from each comparator's trip point, so that 0.1 mV is what its latch
* sees (the architecture's clock-to-ready budget at the smallest residue). A select signal gives vd =
* trip_a + din while A decides and trip_b + din while B decides; it switches 2.4 ns after each clock edge,
* when the deciding comparator has latched and the other is still in reset.
* The control section first finds the trip points at this corner: a bisection of A and B at once, in
* transients of three slots (same clocking and step as the measurement), the third slot's decisions read;
* twelve transients on [-8 mV, +8 mV]: 3.9 uV. The third slot, not the first: the first decision after
* the operating point (clock low for ever) trips about 0.09 mV higher than the clocked ones at tt.
* Then one transient of 7 slots for the measurement; the first slot starts the clocking and only slots
* 2 to 7 are measured (six decisions each).
* Prints trip_a_mv, trip_b_mv; t_ready_ns: the slowest clock edge (vdd/2) to rdy_a or rdy_b rising
* through vdd/2 (budget 1.2 ns, the architecture's clock to ready); wrong_decisions: measured decisions
* that went to outn (read 2.4 ns after each edge). A trip point not bracketed by the search, or a wrong
* decision, means the input is not 0.1 mV above the trip point: the deck then prints no t_ready_ns.
.option num_threads=1
.param tper=5n thigh=2.4n din=100u
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
* vd while A (vda) and while B (vdb) decides; the control section sets them to trip + din
vda da 0 {din}
vdb db 0 {din}
vsel sel 0 pulse(0 1 {0.5n + thigh} 50p 50p {tper/2 - 50p} {tper})
bvd vd 0 v = v(da)*(1 - v(sel)) + v(db)*v(sel)
ep inp cm vd 0 0.5
en inn cm vd 0 -0.5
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
.tran 5p 35.5n
.save v(vdd) v(clk_a) v(clk_b) v(rdy_a) v(rdy_b) v(a_p) v(a_n) v(b_p) v(b_n)
.control
set num_threads=1
* trip points of A (sa_*) and B (sb_*): the decision is outp when v(outp) > v(outn) 2.4 ns after the
* third slot's edge (monotone in the input)
let sa_lo = -8m
let sa_hi = 8m
let sb_lo = -8m
let sb_hi = 8m
let s_edge = 25u
repeat 12
  let sa_m = (sa_lo + sa_hi) / 2
  let sb_m = (sb_lo + sb_hi) / 2
  alter vda dc = $&sa_m
  alter vdb dc = $&sb_m
  tran 5p 15.45n
  meas tran pa find v(a_p) at=12.9n
  meas tran na find v(a_n) at=12.9n
  meas tran pb find v(b_p) at=15.4n
  meas tran nb find v(b_n) at=15.4n
  if pa gt na
    let sa_hi = sa_m
  else
    let sa_lo = sa_m
  end
  if pb gt nb
    let sb_hi = sb_m
  else
    let sb_lo = sb_m
  end
  destroy all
end
let trip_a = (sa_lo + sa_hi) / 2
let trip_b = (sb_lo + sb_hi) / 2
* bracketed: the trip lies inside the first interval, away from its ends
let s_oka = (trip_a gt (s_edge - 8m)) and (trip_a lt (8m - s_edge))
let s_ok = s_oka and (trip_b gt (s_edge - 8m)) and (trip_b lt (8m - s_edge))
let trip_a_mv = trip_a * 1e3
let trip_b_mv = trip_b * 1e3
print trip_a_mv
print trip_b_mv
* the measurement: vd = trip + din
let s_v = trip_a + 100u
alter vda dc = $&s_v
let s_v = trip_b + 100u
alter vdb dc = $&s_v
run
let vh = v(vdd)[0] / 2
let tr = 0
let wrong = 0
let k = 2
repeat 6
  let tda = (k - 1) * 5n + 0.45n
  let tdb = (k - 1) * 5n + 2.95n
  let tra = (k - 1) * 5n + 2.9n
  let trb = (k - 1) * 5n + 5.4n
  meas tran ta trig v(clk_a) val=$&vh rise=$&k targ v(rdy_a) val=$&vh rise=1 td=$&tda
  meas tran tb trig v(clk_b) val=$&vh rise=$&k targ v(rdy_b) val=$&vh rise=1 td=$&tdb
  meas tran pa find v(a_p) at=$&tra
  meas tran na find v(a_n) at=$&tra
  meas tran pb find v(b_p) at=$&trb
  meas tran nb find v(b_n) at=$&trb
  let wrong = wrong + (pa le na) + (pb le nb)
  if ta gt tr
    let tr = ta
  end
  if tb gt tr
    let tr = tb
  end
  let k = k + 1
end
let wrong_decisions = wrong
print wrong_decisions
let t_ready_ns = tr * 1e9
if s_ok and (wrong eq 0)
  print t_ready_ns
else
  echo pair: not 0.1 mV above the trip points (bracketed $&s_ok, wrong $&wrong): no t_ready_ns figure
end
.endc
.end
