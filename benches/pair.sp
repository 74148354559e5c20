* Dunsar comparator pair: clock to ready
.option num_threads=1
.param tper=5n thigh=2.4n din=100u

* supply, common mode and the differential input: vd = vda while A decides, vdb while B decides (sel
* switches 2.4 ns after each clock edge, when the deciding comparator has latched and the other is in
* reset); in the long mode (vlong = 1) A's input is applied throughout
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vda da 0 {din}
vdb db 0 {din}
vlong long 0 0
vsel sel 0 pulse(0 1 {0.5n + thigh} 50p 50p {tper/2 - 50p} {tper})
bvd vd 0 v = v(da)*(1 - v(sel)*(1 - v(long))) + v(db)*v(sel)*(1 - v(long))
ep inp cm vd 0 0.5
en inn cm vd 0 -0.5

* clocks: A and B high in turn, 2.4 ns each in 5 ns; in the long mode A's third slot stays high to the
* end of the transient, so that a decision within 1 uV of the trip point has time to finish
vcka cka 0 pulse(0 1 0.5n 50p 50p {thigh} {tper})
vckl ckl 0 pwl(0 0 0.5n 0 0.55n 1 2.95n 1 3n 0 5.5n 0 5.55n 1 7.95n 1 8n 0 10.5n 0 10.55n 1)
bclka clk_a 0 v = {vdd}*(v(cka)*(1 - v(long)) + v(ckl)*v(long))
vclkb clk_b 0 pulse(0 {vdd} 3.0n 50p 50p {thigh} {tper})

* conversion: both half-step units out; trims at code 32
vbiasn biasn 0 0
vbiasp biasp 0 0
vt5 t5 0 {vdd}
vt0 t0 0 0
x1 inp inn clk_a clk_b biasn biasp biasn biasp t5 t0 t0 t0 t0 t0 t5 t0 t0 t0 t0 t0 a_p a_n b_p b_n rdy_a rdy_b
+ vdd 0 dunsar_comppair

* Loads as dunsar_sar connects them. The rails drive the bit cells of A's decisions 1, 3, 5, 7, 9 and B's
* 2, 4, 6, 8, in the state of a conversion's middle decision: two cells of each already decided (armed,
* holding the first decision of the transient), one taking every decision (armed, cleared while the
* other comparator evaluates), the rest not yet armed. Decision 9's cell has its cal input high, as in
* the SAR. Each ready drives one delay unit and one NAND2 of the SAR's ready path (the NAND's other
* input high, as in conversion).
vzero zero 0 0
xla1 a_p a_n vdd zero zero la1p la1n la1d la1v la1w vdd 0 dunsar_bitcell
xla3 a_p a_n vdd zero zero la3p la3n la3d la3v la3w vdd 0 dunsar_bitcell
xla5 a_p a_n vdd clk_b zero la5p la5n la5d la5v la5w vdd 0 dunsar_bitcell
xla7 a_p a_n zero zero zero la7p la7n la7d la7v la7w vdd 0 dunsar_bitcell
xla9 a_p a_n zero zero vdd la9p la9n la9d la9v la9w vdd 0 dunsar_bitcell
xlb2 b_p b_n vdd zero zero lb2p lb2n lb2d lb2v lb2w vdd 0 dunsar_bitcell
xlb4 b_p b_n vdd zero zero lb4p lb4n lb4d lb4v lb4w vdd 0 dunsar_bitcell
xlb6 b_p b_n vdd clk_a zero lb6p lb6n lb6d lb6v lb6w vdd 0 dunsar_bitcell
xlb8 b_p b_n zero zero zero lb8p lb8n lb8d lb8v lb8w vdd 0 dunsar_bitcell
xra1 rdy_a ra1 vdd 0 dunsar_delay
xra5 rdy_a vdd ra5 vdd 0 dunsar_nand2
xrb1 rdy_b rb1 vdd 0 dunsar_delay
xrb5 rdy_b vdd rb5 vdd 0 dunsar_nand2

* step limit 20 ps, as the comparator bench (design notes)
.tran 5p 35.5n 0 20p
.save v(vdd) v(clk_a) v(clk_b) v(rdy_a) v(rdy_b) v(a_p) v(a_n) v(b_p) v(b_n)
.control
set num_threads=1

* Trip points of A and B: a bisection of both at once on [-8 mV, +8 mV], twelve transients of three
* slots (3.9 uV), the third slot's decisions read 2.4 ns after its edge. The third slot, not the first:
* the first decision after the operating point trips about 0.09 mV higher than the clocked ones.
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
  tran 5p 15.45n 0 20p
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
let s_oka = (trip_a gt (s_edge - 8m)) and (trip_a lt (8m - s_edge))
let s_ok = s_oka and (trip_b gt (s_edge - 8m)) and (trip_b lt (8m - s_edge))
let trip_a_mv = trip_a * 1e3
let trip_b_mv = trip_b * 1e3
print trip_a_mv
print trip_b_mv

* Clock to ready at trip + 0.1 mV: seven slots, the first unmeasured, six decisions of each comparator
let s_v = trip_a + 100u
alter vda dc = $&s_v
let s_v = trip_b + 100u
alter vdb dc = $&s_v
tran 5p 35.5n 0 20p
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
destroy all

* Clock to ready at trip + 1 uV, comparator A: in the long mode A's trip point is searched again on
* trip_a +- 5 uV (six transients, 0.16 uV), then one transient at that trip + 1 uV gives the time of the
* third slot's decision, which may run past the normal 2.4 ns.
alter vlong dc = 1
let sl_lo = trip_a - 5u
let sl_hi = trip_a + 5u
repeat 6
  let sl_m = (sl_lo + sl_hi) / 2
  alter vda dc = $&sl_m
  tran 5p 14.5n 0 20p
  meas tran pa find v(a_p) at=14.45n
  meas tran na find v(a_n) at=14.45n
  if pa gt na
    let sl_hi = sl_m
  else
    let sl_lo = sl_m
  end
  destroy all
end
let trip_l = (sl_lo + sl_hi) / 2
let s_okl = s_ok and (trip_l gt (trip_a - 4.8u)) and (trip_l lt (trip_a + 4.8u))
let s_v = trip_l + 1u
alter vda dc = $&s_v
tran 5p 14.5n 0 20p
let vh = v(vdd)[0] / 2
meas tran pa find v(a_p) at=14.45n
meas tran na find v(a_n) at=14.45n
meas tran ma max v(rdy_a) from=10.45n to=14.5n
if s_okl and (pa gt na) and (ma gt vh)
  meas tran tl trig v(clk_a) val=$&vh rise=3 targ v(rdy_a) val=$&vh rise=1 td=10.45n
  let t_ready_1uv_ns = tl * 1e9
  print t_ready_1uv_ns
else
  echo pair: A not decided 1 uV above its trip point within 4 ns (bracketed $&s_okl): no t_ready_1uv_ns figure
end
.endc
.end
