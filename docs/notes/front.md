# Design notes: bootstrapped switch, sampler, CDAC (front end)

Runs named `bench, corner`; scratch decks under build/front (not committed).

## Bootstrap switch: startup excursion of the clock booster
- Symptom: `sampler` (scratch, tt) printed stress_v = 2.77 V, on mq1 (Vds) and mchg (Vgd) of the pump, at 0.09 ns.
- Cause: the deck started from a DC point with the pump capacitors uncharged; the first clock edge
  kicked q1 about vdd below its reset level.
- Fix: the bench ramps vdd over two periods with the clock running, as at power-up; the pump then
  charges cycle by cycle (after it: 1.47 V on those devices at tt).

## Bootstrap switch: yb below vss at the rising en
- Symptom: stress on mny (Vgd), mnpk (Vgs) and mpp (Vds) of 2.25 V at ff_cold (scratch), all at
  the rising en; yb dipped to -0.5 V (tt).
- Cause: when mpx joins xt to gt, xt falls by charge sharing and pulls the floating yb below vss
  through cb; mny had already turned off (gated by enb).
- Fix, attempts: (1) mny gated by enb2, two gates after enb, W 4: yb -0.22 V -> -0.12 V, stress 2.16 V
  (ff_cold); (2) mnpk, mnpg at minimum W (slower pg edge), mny W 8: yb -0.10 V, 2.08 V (ff_cold).
  Still open at ff (see below).

## Bootstrap switch: gate-discharge device overstressed at the falling en
- Symptom: mdis1 (gt to md, gate at vdd) Vds 2.11 V at tt, 2.02 V at ss_cold.
- Cause: mdis2 pulled md to vss in ~50 ps while gt was still tied to xt and cb (mpx still on), so
  gt lagged md by more than vdd.
- Fix: md is driven by its own inverter (mi4, pull-down W 1) and mdis is W 8, so gt follows md down:
  1.93 V at tt and at ss_cold. A W 0.5 pull-down gave 1.88 V at ss_cold but slowed the sampling edge
  and cost 16 dB of THD at ff_cold (-58.8 dBc): not kept.

## Open: device_stress at ff (1.98 V)
- Symptom: stress_v 2.08 V at ff_cold (scratch), on mnpk Vgs (en at 1.98 V over yb at -0.10 V),
  and inverter outputs (enr, md, pg) overshooting vdd by 0.05-0.1 V at the clock edges.
- Cause: at ff the limit equals vdd, so any overshoot of a node above the rail or dip below vss
  exceeds it; the inverter outputs overshoot through their gate-drain capacitance.
- Not fixed yet. Ideas not tried: a small clamp keeping yb at or above vss at the rising en
  (e.g. a longer hold of mny against the kick), slower internal edges.

## CDAC: full scale set by the fixed cap
- Scratch deck build/front/cdac_body.sp: sampler + CDAC + 2 x 20 fF per side, sample vcm, then switch
  bp[7] (60 units) and bp[0] (1 unit).
- Fixed cap 20 units per side: LSB 4.897 mV, full scale 1.254 Vpp (tt): 1.4 % high.
- Fixed cap 24 units per side: LSB 4.830 mV (bp[0] step; the MSB step/60 gives 4.830 too), full
  scale 1.2364 Vpp at tt; at ss_cold LSB 4.864 mV, full scale 1.245 Vpp.
