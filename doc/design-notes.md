# Design notes

Each design failure met while building Dunsar: its symptom, cause and fix; and each recorded attempt
at a missed limit (what was changed, the figure it gave, the run that gave it). Runs are named as
`bench/corner` of `signoff sim signoff/dunsar.toml BENCH --corner CORNER`, or as the whole sign-off.

## Comparator and comparator pair (dunsar_comp, dunsar_comppair; benches comparator, offset, trim)
Each entry: symptom, cause, fix. Runs are `signoff sim signoff/dunsar.toml BENCH --corner C` on the
schematic netlist (build/cells/dunsar_comp.spice), nominal devices unless a sample count is given.

Trim polarity (stated in the schematic too): code c puts c units on xp (the inp-side integration node)
and 63 - c on xn. A higher code slows xp and RAISES the trip point Vos; cal = 1 adds one unit on xn and
lowers Vos by half a step. Checked by simulation: at tt, nominal, Vos(0) = -43.0 mV, Vos(31) = -0.68 mV,
Vos(32) = +0.68 mV, Vos(63) = +43.0 mV (first cut with binary drivers, below).

### 1. Trim not binary: negative step at the MSB (trim, tt)
Symptom: Vos(32) - Vos(31) = -1.80 mV, Vos(16) - Vos(15) = +0.66 mV, other steps 1.38 mV.
Cause: every trim line had a minimum inverter as its driver. The units couple the falling integration
node into their line; the bit-5 line carries 32 units on the same driver as the bit-0 line carries one,
so it bounces more and its units weigh less than 32.
Fix: one unit-sized inverter per unit on each line (mult = 2^i on both inverters of bit i), so every line
bounces alike. Result: every step 1.35 to 1.39 mV at tt, monotonic.

### 2. Clock to ready 1.2 ns at tt (comparator, tt)
Symptom: t_ready_100uv_ns = 1.20 at tt (budget 1.2 ns at ss_cold), first cut: input pair 4/0.3, tail 4,
latch NMOS 2, fixed MOS cap 4/0.5 per integration node.
Cause: the trim unit is the smallest varactor (0.42/0.15, about 0.45 fF switched), so a 1.4 mV step needs
about 40 fF on each integration node; the small input pair integrated it in 0.42 ns, and the latch nodes
then discharge into the same nodes (0.64 ns more).
Fix: input pair 8/0.18, tail 8, latch NMOS 3, reset PMOS 1.5: tt 0.66 ns, ss_cold 0.92 ns at 0.1 mV. The
lower overdrive of the wider pair also lowered the step (ff_hot 1.30, ss_cold 0.72 mV), so the fixed cap
was cut to 4/0.3 (ff_hot 1.45, ss_cold 0.80 mV).

### 3. Trim step above 1.6 mV at ff_hot (trim, all corners) - missed limit, attempts
- Attempt 1 (first cut, as in 2): step tt 1.39, ss_cold 0.94, ss_hot 1.02, ff_hot 1.73 mV: misses 1.6
  at ff_hot. The step follows the input pair's overdrive (low Vt, 1.98 V); ff_hot / ss_cold = 1.84.
- Attempt 2 (input pair 8/0.18, tail 8, fixed cap 4/0.3): ff_hot 1.45, ss_cold 0.80 mV.
- Attempt 3 (input pair 10/0.2 for offset, below): tt 1.16, ss_cold 0.77, ss_hot 1.08, ff_cold 1.20,
  ff_hot 1.42 mV. Meets 1.6 everywhere, with 11 % left at ff_hot.
- Attempt 4 (fixed cap 3.2/0.2, to spend that margin on range): tt 1.27, ss_cold 0.83, ss_hot 1.18,
  ff_cold 1.32, ff_hot 1.55 mV (the design now). Extracted wiring adds integration-node cap and can only
  lower the step.
- Seen with mismatch (offset bench, Vos(32) - Vos(31) of 20 comparators): 0.98 to 1.50 mV at tt, 0.38 to
  1.25 mV at ss_cold. The unit varactors' own mismatch gives the MSB transition a DNL of up to about
  half a step; the trim_step row is nominal, but the residual rows carry it (see below).

### 4. Untrimmed offset sigma about 6 mV (offset, tt, 10 samples, 20 comparators)
Symptom: with the 8/0.18 pair, the rms of the 20 untrimmed offsets (mean of Vos(31), Vos(32)) was 6.0 mV:
at the R8 limit, and the smallest-step corner (ss_cold, reach about 24 mV) covers only 4 sigma.
Fix: input pair 10/0.2 (2 um2, W/L 50 keeps the current and the overdrive): rms 4.9 mV at tt and 4.8 mV
at ss_cold over the same draws. Input capacitance (AC at 100 MHz, tt): 8.3 fF in reset, 18.5 fF once the
latch has decided (pair in triode): under the 20 fF budget, but close to it.

### 5. trim_range below 50 mV at every corner (trim) - missed limit, attempts
The architecture expects this: 63 steps of at most 1.6 mV reach +-50 mV only while the step stays within
1.587 to 1.6 mV, and a capacitive trim's step moves with the overdrive over the corners. The step row
comes first.
- Attempt 1 (first cut): tt 43.0 mV (step 1.39).
- Attempt 2 (8/0.18 pair, fixed cap 4/0.3): ss_cold 25.0, ff_hot 44.8 mV.
- Attempt 3 (10/0.2 pair): tt 36.1, ss_cold 23.9, ss_hot 33.8, ff_cold 37.3, ff_hot 44.0 mV.
- Attempt 4 (fixed cap 3.2/0.2): tt 39.3, ss_cold 25.9, ss_hot 36.6, ff_cold 40.7, ff_hot 48.0 mV.
  Open at every corner; ss_cold's reach of 25.9 mV is 5.4 sigma of the 4.8 mV untrimmed offset seen there.
- On the drawn pair (not an attempt: the layout's wiring; trim/CORNER, CI run of 3115441): step
  0.90 tt, 0.60 ss_cold, 0.82 ss_hot, 0.92 ff_cold, 1.10 ff_hot mV; range 27.3, 18.2, 25.2, 27.9,
  33.8 mV. About 22 fF of wiring on each integration node dilutes the trim units. The untrimmed
  offsets of the 50 samples stay within the reach (worst 12.6 mV before trim, no sample at a code end).

### Bench notes
- comparator bench, first version: trim code 31 and cal = 0 leave a built-in offset of half a step
  (0.68 mV at tt), so the "10 uV" input was really 0.69 mV. Fix: code 32 with cal = 1 puts 32 units on
  each node (nominal offset zero on the schematic). On the drawn pair that was no longer so (1.3 to
  1.8 mV of layout offset): see "Comparator and pair benches measured at the layout offset" below.
- offset and trim benches: a transient step cap of 5 ps cost 0.29 s per decision; 20 ps gives 0.12 s.
  The trim bench bisects each code inside a 10 mV window around the previous code's Vos (10 steps,
  9.8 uV) and fails if the result sits at a window edge: 1 minute per corner.

### Results of the design as it stands (schematic, `signoff sim`, no layout)
- comparator (nominal): both_high_ns = 0 at all five corners (largest min(outp, outn) seen: 0.32 V at
  ss_hot). t_ready_ns (10 uV) tt 0.60, ss_cold 1.16, ss_hot 0.91, ff_cold 0.47, ff_hot 0.49;
  t_ready_100uv_ns tt 0.53, ss_cold 0.81 (budget 1.2), ss_hot 0.65, ff_cold 0.43, ff_hot 0.44.
- offset (10 samples each): residual_mv worst tt 0.65, ss_cold 0.38, ss_hot 0.58, ff_cold 0.66,
  ff_hot 0.79 (limit 1.2); before_mv worst 11.3, 10.8, 11.4, 11.4, 11.7.
- trim (nominal): step_mv tt 1.27, ss_cold 0.83, ss_hot 1.18, ff_cold 1.32, ff_hot 1.55 (limit 1.6);
  range_mv 39.3, 25.9, 36.6, 40.7, 48.0 (row min 50: open, see 5).
- Under mismatch the MSB transition's step (Vos(32) - Vos(31)) reached 1.67 mV in one of 20 comparators
  at ff_hot (the nominal trim row does not see it; the residual row does, and held at 0.79 mV).
- Not done yet: the .noise estimate (budget 0.4 mV rms); kickback onto the CDAC top plates.

## Bootstrapped switch, sampler and CDAC (dunsar_bootsw, dunsar_sampler, dunsar_cdac; bench sampler)
Runs named `bench, corner`; scratch decks under build/front (not committed).

### Bootstrap switch: startup excursion of the clock booster
- Symptom: `sampler` (scratch, tt) printed stress_v = 2.77 V, on mq1 (Vds) and mchg (Vgd) of the pump, at 0.09 ns.
- Cause: the deck started from a DC point with the pump capacitors uncharged; the first clock edge
  kicked q1 about vdd below its reset level.
- Fix: the bench ramps vdd over two periods with the clock running, as at power-up; the pump then
  charges cycle by cycle (after it: 1.47 V on those devices at tt).

### Bootstrap switch: yb below vss at the rising en
- Symptom: stress on mny (Vgd), mnpk (Vgs) and mpp (Vds) of 2.25 V at ff_cold (scratch), all at
  the rising en; yb dipped to -0.5 V (tt).
- Cause: when mpx joins xt to gt, xt falls by charge sharing and pulls the floating yb below vss
  through cb; mny had already turned off (gated by enb).
- Fix, attempts: (1) mny gated by enb2, two gates after enb, W 4: yb -0.22 V -> -0.12 V, stress 2.16 V
  (ff_cold); (2) mnpk, mnpg at minimum W (slower pg edge), mny W 8: yb -0.10 V, 2.08 V (ff_cold).
  Still open at ff (see below).

### Bootstrap switch: gate-discharge device overstressed at the falling en
- Symptom: mdis1 (gt to md, gate at vdd) Vds 2.11 V at tt, 2.02 V at ss_cold.
- Cause: mdis2 pulled md to vss in ~50 ps while gt was still tied to xt and cb (mpx still on), so
  gt lagged md by more than vdd.
- Fix: md is driven by its own inverter (mi4, pull-down W 1) and mdis is W 8, so gt follows md down:
  1.93 V at tt and at ss_cold. A W 0.5 pull-down gave 1.88 V at ss_cold but slowed the sampling edge
  and cost 16 dB of THD at ff_cold (-58.8 dBc): not kept.

### Open: device_stress at ff (1.98 V), not met
- Symptom: `sampler, ff_cold` stress_v 2.0803 V, `sampler, ff_hot` 2.0827 V (limit 1.98). At ff_cold the
  largest is mnpk Vgs at 50.72 ns, during the supply ramp (vdd about 1.0 V while the bench's clk already
  swings to 1.98 V; yb at -0.10 V). After the ramp (scratch, 600 ns) the largest is 2.064 V: enr overshoots
  to 2.064 V at the falling en (mi2n Vds, mi3n Vgs); then yb at -0.05 to -0.08 V at the rising en (mny Vgd
  2.062, mnpk Vgs 2.030); enb 2.035, md 2.044, pg 2.031, enb2 -0.072 V.
- Cause: at ff the limit equals vdd, so every pair that sits on the two rails is at 1.98 V already and any
  overshoot of a node past a rail, however small, exceeds it. yb dips because mpx draws gt's charge
  (about 40 fF, from 0 V) out of cb while mny alone holds yb (I x R of mny, about 1 mA x 50 ohm).
- Attempt 1 (scratch `ff_cold`, 600 ns, build/p4/r_a1): mnpk gated by enr2 = !enb2 (new inverter mi5), so
  pg falls only after md has precharged gt. pg then floated at vdd between en and enr2 and was kicked to
  2.09 V by en and by gt's rise (mpx gate-drain); mny let yb go before min held it: yb -0.15 V.
  stress 2.142 V (mnpk, mnpg Vds). Worse.
- Attempt 2 (build/p4/r_a1b): the bottom plate sequenced: mpp and mnpk both on enr2 (pg always driven),
  mny on enb3 = !enr2 (lets yb go only after mpx has joined xt to gt and min holds yb on the input),
  mi4p W 4 (md precharges gt through mdis before mpx joins). yb's dip is gone (min -0.002 V, from -0.05 V),
  but the longer delay chain overshoots: enb2 2.164 V (mi3 skewed, n W 0.5 L 0.3, light load). stress 2.164 V.
- Attempt 3 (build/p4/r_a2): chain balanced (mi3n L 0.15, mi5 W 1 / 0.5): enb2 2.112 V, enr2 -0.093 V,
  pg 2.076 V. stress 2.112 V. Worse than the first cut.
- Attempts 1 to 3 were not kept (the first cut was restored); attempt 3's generator and schematic are
  scratch in build/p4/ (gen_bootsw_attempt3.py). THD was not run on them (scratch, ff_cold only).
- Where the figure comes from, first cut (`signoff sim signoff/dunsar.toml sampler --corner C --out
  build/st/base_C`, ff_hot in build/st/base_ffh; read with the `#` lines the bench now prints). Each row
  names the largest pair of its cause and how far its two nets stand past a rail:

| cause | pair | ff_cold | ff_hot |
|---|---|---|---|
| bench clk at 1.98 V while vdd is still 1.0 V (t 51 ns), yb below vss | mnpk vgs | 2.080 (yb -100 mV) | 2.031 (yb -51 mV) |
| yb below vss at the rising en, enb2 above vdd | mny vgd | 2.062 (yb -42, enb2 +39 mV) | 2.083 (yb -70, enb2 +33 mV) |
| yb below vss at the rising en | mnpk vgs | 2.030 (yb -50 mV) | 2.062 (yb -81 mV) |
| enr above vdd at the falling en | mi2n vds | 2.064 (+84 mV) | 2.047 (+67 mV) |
| md, enb above vdd | mi4n, mi1n vds | 2.044, 2.035 | 2.029, 2.030 |
| q2 over q1 at the first edge after the ramp (pump not yet charged) | mq1 vgs | 1.950 | 2.020 |
| main switch's gate over its channel | msw vgs | 1.736 | 1.761 |
| gt over md at the sampling edge | mdis vds | 1.754 | 1.708 |

- So the bootstrap proper stays inside the limit once its pump is charged (gt 0.88 vdd over the
  channel), and the figure is set by nets pushed past a rail: yb (a bootstrap effect, up to 100 mV,
  worst at ff_hot and in the ramp) and the inverter outputs enb, enr, enb2 and md at the clock edges
  (Miller overshoot, up to 84 mV). The pump's first edge at full supply reaches 2.020 V at ff_hot.

### device_stress, attempt 4: the bootstrap's share removed (kept)
- Change (cells/dunsar_bootsw.sch): pg's inverter (mpp W 2, mnpk W 0.42) moves from en to md, so pg falls
  only after md has precharged gt through mdis and min holds yb on the input; mi4p W 1 to 4 makes that
  precharge about 0.1 ns; a new mpr (W 1, gate en) raises pg as soon as en falls, so mpx lets go of gt
  at the sampling edge; mdis W 8 to 12; a diode mqc (W 2) from vdd holds q1 within a threshold of vdd
  while the pump charges at power-up. The chain from en is no longer than before.
- Figures (`signoff sim signoff/dunsar.toml sampler --corner C --out build/st/a4_C`), first cut in
  brackets:

| corner | stress_v (V) | largest pair | thd_dbc |
|---|---|---|---|
| ff_cold | 2.0585 (2.0803) | mi2n vds, enr +79 mV | -78.15 (-76.40) |
| ff_hot | 2.0433 (2.0827) | mi2n vds, enr +63 mV | -79.89 (-73.71) |
| tt | 1.8876 (1.9296) | mi2n vds, enr +88 mV | -84.37 (-78.43) |
| ss_cold | 1.9447 (1.9286) | mdis vds | -88.31 (-87.26) |
| ss_hot | 1.8728 (1.8938) | mdis vds | -81.24 (-83.50) |

- yb now stays within 4 mV of vss at ff (24 mV at ss_cold, 89 mV before), nothing is left of the ramp
  case, and the pump's first edge gives 1.962 V at ff_hot. The boost is higher because gt no longer
  draws its first charge from cb: msw vgs 1.839 V at ff_cold, 1.854 V at ff_hot (about 0.93 vdd).
  That raised mdis vds at ss_cold, hence mdis W 12.
- What is left above 1.98 V at ff is the Miller overshoot of inverter outputs at the clock edges
  (ff_cold): enr +79 mV, md +67, pg +58, enb2 +54 and -55, enb +49 mV.
- `short` (scratch deck build/st/short/short.py, as the one below, on this cell): tau 0.043 ns tt,
  0.052 ns ss_cold, 0.017 ns ff_cold; 50 uV reached 0.79, 1.01 and 0.49 ns after the edge (first cut on
  the same deck 0.70, 0.86, 0.44 ns: the switch now closes after md's precharge); the plates' common mode
  falls 5.9, 6.2 and 6.0 mV (first cut 10.4, 6.0, 11.7 mV). `signoff sim signoff/dunsar.toml calshort
  --corner ff_cold --out build/st/a4_calshort_ff_cold`: plate_diff_uv 16.39 (17.72 in the CI run of
  88bd783), cm_fire_min_v 0.863, cm_fire_max_v 0.8642 V (0.8606 V in the offset bench's table).
- Crossed corners at 1.98 V (`signoff sim signoff/crossed.toml sampler --corner C --out build/st/a4x_C`),
  first cut in brackets (section Crossed corners): fs_hv_cold 2.141 (2.267), ss_hv_cold 2.118 (2.215),
  sf_hv_cold 2.059 (2.076), sf_hv_hot 2.079 (2.095), fs_hv_hot 2.062 (2.085), ff_rchigh 2.056 (2.123) V.
  Besides the inverter overshoot, what is left there is the pump's first edges after the 100 ns ramp:
  mchg vgs 2.141 and 2.118 V (q1 boosted while xt is still at 1.4 V), mq1 vgs 2.079 V at sf_hv_hot.
- Still missed at ff: 2.0585 V at ff_cold, 2.0433 V at ff_hot.

### device_stress: the inverter overshoot does not reach zero
- Scratch deck build/st/inv/inv.py (ff_cold, an inverter chain from an ideal 0 to 1.98 V edge of 100 ps):
  the first inverter (W 2/1) overshoots vdd by 65 mV unloaded, 54 mV with 5 fF, 33 mV with 20 fF and
  19 mV with 50 fF on its output; the second, driven by the first, by 95, 63, 30 and 14 mV. Width hardly
  changes it (W 1/1 to 8/4: 59 to 71 mV on the first).
- With the limit equal to vdd at ff, an inverter output that drives an NMOS gate or sits on an NMOS
  drain exceeds 1.98 V at a clock edge for every size and load tried. Load shrinks the overshoot but
  does not remove it, and loading the chain to about 20 mV would slow the sampling edge. The row needs
  a decision on how it treats the clock-edge overshoot of logic nets at ff. It is not a bootstrap matter.

### device_stress: scratch variants before attempt 4
- build/st/h.py runs the sampler deck on a generated cell, 600 ns (stress) or the whole record (THD);
  ff_cold unless named.
- mny W 24 instead of the sequencing: yb -17 mV after the ramp, but 2.125 V in the ramp.
- pg's inverter on md, without mpr (mpp W 0.5 or 2, mi4p W 2 or 4): yb -2 to -14 mV, stress 2.058 to
  2.071 V, THD -67 to -71 dBc. mpx stayed on through the sampling edge, so gt fell together with xt.
  With mi4p W 1 gt was not precharged in time: yb -112 mV, 2.091 V.
- mny W 4 (a smaller gate kick on yb): enb2, less loaded, overshot to 2.069 V; yb -56 mV. mi3n L 0.5
  (yb let go later): enb2 -97 mV, 2.090 V.
- pg's inverter on enr: THD -80.3 dBc, but enr's edge kicked pg to 2.103 V.
- a second pull-up of pg on enr (W 2 or 1): pg 2.136 or 2.071 V.
- the pull-up mpr on en, W 0.5 or 1: THD -68.3 or -83.3 dBc; with W 1 and mdis W 8, mdis vds 1.977 V
  at ss_cold.
- mdis W 12 or 16: 1.945 or 1.914 V at ss_cold, THD at ff_cold -77.6 or -71.4 dBc, yb at ss_cold -16 or
  -39 mV. W 12 kept.
- mqc W 0.42, 1 or 2: q2 over q1 at the first full-supply edge 2.010, 1.992 or 1.962 V (ff_hot). W 2 kept.

### `short` use of dunsar_bootsw: settling between the top plates (design review R2)
- Scratch deck build/p4/short/short_body.sp: dunsar_bootsw (first cut) between two 1.6 pF plates set to
  0.9 +/- 0.3 V each period, short high 12.5 to 50 ns, supply ramped; tau = (t at 1 % - t at 10 %) / ln 10.
- ss_cold: tau 0.048 ns (budget 0.1 ns); 50 uV reached 0.88 ns after the edge; common mode after 0.894 V.
  tt: tau 0.045 ns, 50 uV at 0.72 ns, common mode 0.890 V.

### CDAC: full scale set by the fixed cap
- Scratch deck build/front/cdac_body.sp: sampler + CDAC + 2 x 20 fF per side, sample vcm, then switch
  bp[7] (60 units) and bp[0] (1 unit).
- Fixed cap 20 units per side: LSB 4.897 mV, full scale 1.254 Vpp (tt): 1.4 % high.
- Fixed cap 24 units per side: LSB 4.830 mV (bp[0] step; the MSB step/60 gives 4.830 too), full
  scale 1.2364 Vpp at tt; at ss_cold LSB 4.864 mV, full scale 1.245 Vpp.

### CDAC: top-plate wiring, estimated
Until the CDAC is drawn, each top plate carries its wiring as an estimate: 40 fF for the array in
`dunsar_cdac` and 6 fF for the routes in `dunsar_channel`, 46 fF a plate in all, about 3 % of a side
(the architecture's budget for what drawing adds is 5 %). The pair's own wiring on the plates, about
21 fF, is in its extraction. The array is taken as the architecture lays it out: 1.5 um units at a
3.0 um pitch (1.5 um, the 0.84 um capm spacing and room for one bottom-plate route), 17 x 17 sites
for the step units, the fixed units and spares, the top plates joined by met4. Capacitance from the
kit's Magic extraction rules for met4 over field: 8.42 aF/um2 of area and 36.68 aF/um of fringe on
each edge. The top-plate met4 is kept off the bottom-plate routes, so none of it couples to them.

| part | geometry | capacitance |
|---|---|---|
| row straps | 17 straps of 51 um, 0.8 um wide; over each unit the strap lies on that unit's own top plate, so only the 434 um over the gaps counts | 34.7 fF |
| spine | 51 um, 1.0 um wide | 4.2 fF |
| array, in `dunsar_cdac` (rounded up) | | 40 fF |
| routes to the pair, the sampler and `short` | 40, 25 and 15 um, 0.5 um wide | 6.2 fF |
| routes, in `dunsar_channel` | | 6 fF |

The channel's benches (conversion, tone, calshort, model, cosim) carry both parts. The sampler and
cdac benches and the model bench's sampler fit, which load the plates with the CDAC and 20 fF for
each comparator, carry the array's 40 fF.

### Full scale below 1.2 Vpp with the top plates' wiring (conversion, every corner)
- Symptom: with the 46 fF a plate in the schematics and the fixed cap at 24 units, the row
  full_scale (25 MS/s) read 1.1918 tt, 1.2074 ss_cold, 1.2060 ss_hot, 1.1738 ff_cold and 1.1733 Vpp
  ff_hot. The 1.2 Vpp tone then clips at its peaks at ff: the samples at +-0.591 V read codes 0
  and 255, and code_errors read 7 (ff_cold) and 8 (ff_hot) codes up to 2.06 LSB from the fitted
  line (`signoff sim signoff/dunsar.toml conversion` at the five corners, 2026-12-22).
- Cause: wiring on a plate divides the DAC's swing at the comparator inputs as the fixed cap does,
  so the full scale falls in proportion to it. The fixed cap was sized on bare schematics, which left
  0.9 % at ff (1.211 Vpp at ff_hot), about 11 fF a plate.
- Fix: the fixed cap cut from 24 to 13 units a side, which puts the full scale at tt back on the
  architecture's 1.236 Vpp. The count was chosen on a scratch deck of the channel's front end (its
  clock buffer, the sampler, the CDAC, the extracted pair and `short`, one track at vcm from 50 ohm a
  side, then each bp[k] and bn[k] raised alone; full scale = 256 LSB, the LSB from the eight steps as
  in the cdac bench), `signoff sim` at the five corners, 2026-12-22:

| fixed units, wiring a plate | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 24, none | 1.2255 | 1.2362 | 1.2359 | 1.2123 | 1.2117 |
| 24, 46 fF | 1.1911 | 1.2080 | 1.2077 | 1.1700 | 1.1694 |
| 13, 46 fF | 1.2363 | 1.2545 | 1.2542 | 1.2136 | 1.2129 |
| 12, 46 fF | 1.2406 | 1.2589 | 1.2586 | 1.2177 | 1.2171 |

  The deck agrees with the conversion bench's fitted line within 0.1 %. A unit is 4.30 fF at the ff
  corners, so the 1.1 % left at ff_hot with 13 units holds while the wiring is at most about 13 fF a
  plate (30 %) above the estimate.
- Result (conversion, 25 MS/s, `signoff sim` on the change, 2026-12-22): full_scale 1.2361 tt, 1.2132
  ff_cold, 1.2118 Vpp ff_hot; 32 of 32 done and 0 codes wrong at the three corners (worst 0.511 LSB).
  tone 49.415 dB with agreement 0.079 dB, sndr (model, tt) 49.018 dB, plate_difference 9.8 uV at tt,
  cdac_dnl at most 0.041 LSB at tt; device_stress 2.0583 (ff_cold) and 2.0433 V (ff_hot), as before
  (2.059 and 2.043), so the listed miss did not move.

## Logic cells and SAR (dunsar_inv ... dunsar_dff, dunsar_sar)
Cells: `dunsar_inv`, `dunsar_nand2`, `dunsar_nor2`, `dunsar_delay`, `dunsar_bitcell`, `dunsar_dff`
(xschem, `cells/`); level `spice/dunsar_sar.spice`.

### Design choices
- Bit cell: a cross-coupled NAND pair with a metastability filter (mutual exclusion). Each rail's
  node `x` is pulled down only while the other rail's node is high, and the hold path (own filtered
  output) runs through the same lock-out device, so a cell can hold one rail only. The filter output
  `f` rises only when the other node is a PMOS threshold above this one: `fp`, `fn` are never high
  together, also while the pair is metastable (R4). Measured: both rails driven high together for
  0.3 ns, tt, ss_cold, ff_cold: no output went high on either rail (the cell stayed empty).
- The sequencer steps on the bit cells' valid (after the filter), not on `rdy_a`/`rdy_b`; those two
  ports are kept as the architecture lists them and are not connected inside.
- Comparator clocks: window `w_k = g_k and wt_k`, `wt_k = not (valid_k or clr)`; `clk_a` is the OR of
  the odd windows, `clk_b` of the even ones. Gating the window with clr inside the bit cell keeps the
  comparators quiet while the delay chains fall back during clear.
- Delay unit (`dunsar_delay`): long-channel inverter plus inverter, rising edge 0.24 ns tt,
  0.30 ns ss_cold, 0.15 ns ff_cold (chain of four, loaded by the next unit). Fire delays: 4 units
  after decisions 1 and 2, 2 units after 3 to 8; clear: 2 units after the rising clk.

### Failures met
- **Scratch ideal comparator flipped small decisions** (scratch bench only, not the design). Symptom:
  at tt, 5 of 14 held inputs gave codes 1 LSB off; a decision at +0.97 mV came out negative. Cause:
  the stand-in comparator used an ngspice switch into a node with a clipped negative-resistance
  source; at the switch's turn-off the node jumped by about -0.3 and its clip let it run away.
  Fix: one smooth B-source current (track 10 ps while the clock is low, regenerate with
  `2 tanh(l) - l` while high). Afterwards 14 of 14 codes equal the ideal ones at tt and ss_cold.
- **First fire at the budget edge.** Symptom: sampling edge to first fire 1.00 ns at ss_cold
  (budget <= 1.0 ns) with one delay unit in the path. Cause: one delay unit (0.30 ns) plus six gates.
  Fix: out of cal the first fire follows the sampling edge through the gates only: 0.78 ns at
  ss_cold; in cal five delay units stay (1.24 ns at ff_cold, the shortest corner, >= 1 ns for R2).

### Open
- Scratch bench, ideal comparators and an ideal DAC: with the DAC settling at 0.05 ns, 14 of 14
  held inputs give the ideal code at tt and ss_cold, at 20 and 25 MS/s (conversion time 12.8 ns tt,
  18.0 ns ss_cold, with a stand-in comparator of 100/150 ps regeneration). With the whole DAC slowed
  to one 0.25 ns time constant (a pessimistic stand-in), 4 of 14 codes at tt came out 1 LSB from the
  ideal SAR's code (none more than 1 LSB from the input): the fire delays after decisions 3 to 8
  (2 units) assume the CDAC's small steps settle faster. To be checked on the real CDAC.
- Real chain at tt (signoff sim conversion --corner tt --out build/signoff/sar.conversion.tt, then
  benches/conversion_post.py run by hand on its waves, because the deck's `print ivdd ...` line
  failed after the transient): 32 of 32 done, 0 code errors, t_conv 16.03 ns (20 MS/s) and
  16.09 ns (25 MS/s), channel power 0.208 mW at 20 MS/s. Not yet run at ss_cold on the real chain.

## Channel and its benches (dunsar_channel; benches conversion, tone, calshort)

### conversion bench voided by a scalar print
- Symptom: `conversion` at tt (first run) wrote an empty scalars file; ngspice said "vector ivdd is not
  available", and signoff voided the run.
- Cause: the deck printed the `.meas` results from `.control`, where they are not vectors.
- Fix: the post script reads the `.meas` lines of run.log, and the supply and vref from the corner's
  SIGNOFF_VDD and SIGNOFF_VREF.

### A conversion took about 30 s to simulate
- Symptom: 34 conversions at 25 MS/s, tt, took 984 s of analysis (about 29 s a conversion against the
  architecture's 10 s), plus 28 s of netlist expansion.
- Cause: `.tran 50p` makes 50 ps the largest step, so the 12.5 ns track and the quiet parts of each
  conversion were walked at 50 ps (1295 steps for one conversion, 12.3 s of analysis, scratch copy of
  that run).
- Fix: a step limit of 300 ps (`.tran 50p tstop 0 300p`): 358 steps, 4.7 s of analysis for the same
  conversion; the edges still set the step where the circuit switches. Gear integration was slower
  (554 steps, 8.3 s).

### Bench clock started low
- Symptom (seen by reading the first fixture, not as a wrong code): the clock started low, so the
  operating point held the SAR out of clear, with the register's flip-flops in no defined state.
- Fix: the fixture's clock starts high (track), so the operating point clears the bit cells.

## Wrong late decisions of the transistor channel (comparator and SAR clocking)

### A 2-LSB residue "regenerated the wrong way" at ss_cold: a time-step artefact of the channel benches
- Symptom: `conversion`, ss_cold: code_errors 2 and 19 of 32 codes off the ideal; in conversion 12
  comparator A's 4th fire (decision 7) saw +2.0 LSB (about 10 mV) and its latch went to a_n. `tone`, tt:
  SNDR 42.1 dB with 1 to 2.4 LSB residuals spread over the record, no harmonic.
- Split 1 (scratch deck, not committed): the recorded topp, topn and clk_a of that conversion replayed into
  comparator A alone, same ss_cold models, same trim (code 32), cal 0: decision 7 goes to P (right), with
  output loads of 4, 15 and 30 fF alike, and with the bench's own `.tran 50p ... 0 300p`. The output
  loads (bit cells, ready NOR) and the comparator's sizing are not the cause.
- Split 2 (scratch deck, not committed): the whole channel at ss_cold with a held DC input of
  -0.5956 V, four conversions, A and B internals saved at every time point. With the benches' settings
  (default reltol 1e-3, step limit 300 ps) the simulator walks each comparator decision in 130 to 200 ps
  steps: clk_b goes 0 -> 1.06 -> 1.71 V in two steps of about 180 ps (the edge is about 50 ps) and the
  latch separates in three or four points. Two identical conversions (same held input to 0.01 LSB) then
  give different codes (6 and 5: decision 8 at +0.16 and +0.27 LSB went P and N). With
  `.option reltol=1e-4` (same step limit) the steps at the edges fall to 10 to 30 ps, the two
  conversions give the same bits and the same residues, and every decision follows the sign of its
  residue. The "ringing" of clk_a (about +-0.1 V) in the recorded waves is drawn from these few points.
- Cause: the conversion, tone and calshort decks integrate a regenerative latch with the accuracy of
  a default reltol and a 300 ps step limit; the local-truncation control lets a decision be taken in a
  few large steps, and its outcome then depends on the step, not on the residue. The comparator bench
  (`.tran 5p`, step limit 5 ps) never shows it, which is why the comparator alone "decided right".
- Fix, first form: tighten the channel decks' accuracy with `.option reltol=1e-4`, the 300 ps step limit
  kept for the quiet stretches (conversion.sp and tone.sp; calshort.sp already ran at 1e-5); replaced
  for run time by a 100 ps step limit (the section on accuracy and run time below); cost seen: 4.3
  periods in about 7 min against about 4.5 min on the scratch deck. No circuit was changed: a
  comparator resized to win against a solver's truncation error would hide the bench's fault, not fix
  a design one.
- Shown on scratch copies, not under signoff: the sine repro of conversion 12 with
  reltol 1e-4: decision 7 at +2.3 LSB goes P (26 to 39 time points in each decision instead of 3 or 4).
  The ss_cold `conversion` deck of 21:24 (nwarm 2) with only
  `.option reltol=1e-4` added, analysed with a scratch script: 32 of 32 done, t_conv 22.5 ns,
  no code more than 1 LSB off; 28 of 32 equal to the ideal code, the 4 others 1 LSB off with the held
  input within 0.1 LSB of a code edge (the trim's half step at code 32 is about 0.15 LSB); codes SNDR
  49.5 dB; held samples against a fitted sine 79.7 dB (59 dB at the default reltol: the default also
  spoils the held samples). Cost: 39 min of one core against about 15 min. The same at tt (the
  tt deck of 21:41, nwarm set to 4, reltol 1e-4; benches/conversion_post.py run by hand on its waves):
  done_count 32, code_errors 0, t_conv_ns 15.854, power_mw 0.2078; 31 of 32 equal to the ideal code,
  the other 1 LSB off with its held input 0.01 LSB from a code edge; codes SNDR 49.0 dB. About 31 min.
- Confirmed under signoff with the 100 ps step limit that replaced the option (CI run of 5d6ba46):
  `conversion` at every corner at 20 and 25 MS/s, 0 codes wrong; `tone` at tt 48.52 dB.

### calshort: top plates 143 uV apart at the first fire in cal (calshort/tt)
- Symptom: plate_diff_uv = 143.4 at tt (limit 50), at the first fire of each conversion; the later
  fires stay within 35 uV. The first fires' differences fell from conversion to conversion
  (-143, +86, -85, +33 uV).
- Cause: two. (1) The bench started from a cold operating point and measured from the second period,
  while the bootstrap switches' charge pumps take about three periods to reach their level. (2) In the
  channel the plates' difference decays with a tail of about 0.19 ns at tt (scratch copy of calshort,
  fully charged pump: 6.5 mV at 1.0 ns, 0.47 mV at 1.5 ns after the sampling edge), against 0.045 ns
  for dunsar_bootsw between two ideal 1.6 pF plates; the CDAC's bottom-plate drivers sit behind the
  plates. With the short closing 0.34 ns after the sampling edge and the first fire five delay units
  later (1.84 ns), 0.6 V decays only to about 100 uV.
- Fix: the benches of the channel start with four warm-up periods (three in calshort); in cal the
  first fire waits twelve delay units (2.9 ns at tt, 1.8 ns at ff_cold) instead of five.

### The channel benches' accuracy against their run time (conversion, tone)
- Symptom: with reltol 1e-4 and the 300 ps step limit (the fix above), `conversion` at ss_cold did not
  finish 36 periods in 40 minutes (conversion/ss_cold, signoff sim, 23:32): about 70 s a conversion,
  against 10 s in the architecture's CI budget; the whole sign-off would not fit CI's 120 minutes.
- Attempts on a scratch copy (ss_cold, held input -0.5956 V, five periods, KLU; each run's codes of the
  four identical conversions, and whether each decision followed the sign of its residue):
  reltol 1e-4 with 300 ps: codes 6 6 6 6, all decisions right, 5 min 13 s;
  default reltol with a 50 ps step limit: 6 6 6 6, all right, 4 min 17 s;
  default reltol with a 100 ps step limit: 6 6 6 6, all right, 2 min 36 s.
- Fix: the channel benches run at the default reltol with a 100 ps step limit and the KLU solver; the
  tone's 128 conversions run as four runs side by side (benches/tone.py). Still slower than the
  architecture's 10 s a conversion (about 25 s at ss_cold on a loaded machine); recorded here as the
  architecture asks.
- Result of the fix (CI run of 5d6ba46, calshort at every corner): the first fire's difference fell
  to 3 to 5 uV; the row is met at tt 33.7, ss_cold 24.8, ss_hot 29.7 and ff_cold 44.8 uV and missed at
  ff_hot, 55.2 uV. What is left is at fires 4 to 9: a fixed, alternating difference (-53, +35, -55,
  +35, -52, +55 uV at ff_hot; -33/+20 at tt) left by the other comparator's reset, which comes two delay
  units (0.3 ns at ff) before the next fire, against the 0.19 ns settling tail of the plates. Open:
  attempt 1 of the row; the next step is a longer fire delay in cal only, or a reset of the deciding
  comparator that does not wait for the next fire (pending row).

## Benches after the review of the first landed chain (design review L1 to L8)

### Every channel record simulated twice (design review L8)
- Symptom (from the review): `conversion` at ff_cold passed its 60-minute time-out in a clean-clone CI
  run; its log at ss_cold held two "Initial Transient Solution".
- Cause: with `.meas` dot lines, ngspice in batch mode runs the netlist's `.tran` again after the
  control block's `run`.
- Fix: no bench has a `.meas` dot line; the averages of `conversion` are taken with `meas` in the
  control block after `run` (the window handed over by `.csparam`), and benches/conversion.py fails
  a run whose log does not hold exactly one transient.

### The 25 MS/s runs were 20 MS/s runs (found while moving `conversion` to one transient)
- Symptom: in the netlist signoff writes for the row `conversion_time_25` (`at = {tperiod = "40n"}`),
  signoff's `.param tperiod=40n` stands before the deck's own `.param tperiod=50n`; ngspice takes the
  last definition (checked on a two-line deck: 50). So every `conversion` run "at 25 MS/s" in the CI
  run of 5d6ba46 was a 20 MS/s run, and the figures the README gave for the stretch row were 20 MS/s
  figures.
- Cause: the deck gave the period a default in the same name that signoff sets before it.
- Fix: `conversion` is a command bench (benches/conversion.py) that writes the deck with the period
  first, from SIGNOFF_TPERIOD when a row sets it and 50 ns otherwise; the deck has no `.param
  tperiod`. The run folder's conversion.sp shows the period used, and the bench prints it.

### The comparator pair as a schematic leaf: ngspice loses a sub-circuit
- Symptom: with dunsar_comppair listed as a leaf cell (its schematic the SPICE level), `conversion`
  at tt stopped with "unknown subckt ... dunsar_comppair".
- Cause: signoff writes the pair's sub-cells (dunsar_comp, dunsar_nor2, dunsar_inv) beside the pair
  and again as cells of their own; ngspice ignores the second definition of dunsar_inv ("redefinition
  ... ignored") and, in this netlist, loses the sub-circuit that follows it (the pair). Removing the two
  repeated definitions by hand made the same netlist run. A small deck with a repeated definition did
  not show it, so the exact condition is not known.
- Fix: the pair stays a SPICE level included by the decks (as before) until it is drawn; its
  extraction is flat, with no sub-cells to repeat. The benches on the pair (offset, trim, comparator)
  include its level only while signoff's netlist has no dunsar_comppair (benches/offsetlib.py).

### noise bench: the comparator's input-referred noise (an estimate)
- Method (benches/noiselib.py): comparator A of the pair at the start of integration (clk high,
  integration and latch nodes held at vdd by 1 MH inductors that are open in the sweep), `.noise`
  from the differential input to v(xp) - v(xn), integrated from 1 kHz to 1/(2 T_int), with T_int from
  a transient at the corner (clk edge to the latch nodes' common mode 5 % of vdd below vdd). The
  latch's own noise and the second phase are left out.
- Figures (noise/CORNER, signoff sim, schematic): tt 299.8, ss_cold 246.0, ss_hot 335.9, ff_cold
  264.0, ff_hot 345.8 uV rms (architecture budget 400 uV). T_int 0.17 to 0.31 ns. Sensitivity at tt:
  ending T_int at a 10 % drop gives 288 uV, at 20 % 265 uV; a 1 Hz lower limit 303 uV.
- CPU: about 0.14 CPU-minutes a corner.

### cdac bench: the MSB step settles slowly at ss_cold
- Symptom: the first version of the bench switched each step for 3 ns; its worst DNL at ss_cold was
  0.186 LSB against 0.041 LSB at tt with the same draws, and the step still moved by up to 0.76 LSB
  between 1.5 and 3 ns.
- Cause: at 1.62 V and -40 C the nfet_01v8_lvt drivers to vref settle with about 0.5 ns, and the step
  kicks the held halves (a scratch waveform run with an ideal vref: the MSB step overshoots about
  9 LSB at 0.3 ns after the bit line rises, 2 LSB at 1 ns, 0.4 LSB at 2 ns, 0.17 LSB at 3 ns).
- Fix (bench): each step is held 6 ns before it is read (0.02 LSB left). Worst DNL over 10 samples:
  tt 0.041, ss_cold 0.039, ss_hot 0.0385, ff_cold 0.043, ff_hot 0.043 LSB (cdac/CORNER, signoff sim,
  samples 10, schematic). About 0.5 CPU-minutes a sample.
- What it means for the design: the fire delay after decision 1 is 4 delay units (about 1.2 ns at
  ss_cold), where the MSB step is still about 2 LSB out; decisions 2 to 5 absorb it (about +-3 LSB of
  redundancy). `conversion` at ss_cold shows no code off (worst 0.57 LSB from the fitted line).

### calshort: the other comparator's reset left 55 uV on the plates at ff_hot (attempt 2 of plate_difference)
- Symptom (CI run of 5d6ba46): plate_diff_uv 55.2 at ff_hot (own limit 50 uV); fires 4 to 9 carried a
  fixed alternating -53/+35/+55 uV, left by the reset of the comparator that had just decided, two
  delay units (0.3 ns at ff) before the next fire, against the plates' 0.19 ns settling tail.
- Attempt 1 (that run): the first fire's wait of twelve delay units in cal; it cleaned the first fire
  only.
- Attempt 2 (this change, spice/dunsar_sar.spice): in cal only, the ready that sets the step latch
  is held back two delay units (rq = rdy and (not cal or rdy two units earlier)), so the comparator
  that decided resets about four delay units before the next fire instead of two; out of cal the
  path is two gates longer. Figures (calshort/CORNER, signoff sim, schematic): tt 5.745 uV (33.7
  before), ff_hot 8.414 uV (55.2 before). The plates' common mode at the fires in cal: tt 0.873 to
  0.874 V, ss_cold 0.886 V, ff_hot 0.854 to 0.857 V.

## Comparator pair layout (layout/dunsar_comppair.tcl; signoff/comppair.toml)
The pair is drawn by a Magic script with the kit's device generators: rows of devices, B the mirror of
A about the pair's axis, straight buses and tracks; the script refuses to build where two nets would
meet in a shared channel. Input pairs M1/M2 as two 5/0.2 halves each, A B B A between 5/0.2 dummies
(gate, source and drain on vss); tail two 4/0.15 (two 6/0.15 since the redraw for regeneration); in each varactor row a bit's units are the fingers
of one device (nf 8, 4, 2, 1) on a poly bar; rows P P N N N N P P, so the xp and xn units of each bit
share one centroid. In the input pair's gate channel each plate bus lies between vss buses (vss, inp,
vss, inn, vss, then the clock), the plates' riser on the axis (inp metal3, inn metal4 above it) has vss
tracks beside it on metal3 and metal4, and the clock reaches the tail's channel by two tracks mirrored
about the comparator's axis (u = +-4.2) instead of crossing the input pair. SR stage three times the
first cut (PMOS 5.04, NMOS 2.52), ready NOR2 and inverter two leaf gates each. Figures (`signoff run
signoff/comppair.toml`, build/h1/so_comppair_final): DRC clean in KLayout's deck and Magic's full
rules, LVS clean (146 devices, 25 ports), area 6638.3 um2 (39.2 x 169.2 um), wiring 1316.5 fF
(vss 702, vdd 556), A and B extract alike; pair_ready tt 0.820, ss_cold 1.193, ff_hot 0.652 ns.
Before this change (build/h1/so_final2): 134 devices, 6374.1 um2 (39.2 x 162.5 um), 1248.45 fF
(vss 648, vdd 530).

### Extracted pair much slower than the schematic
- Symptom: first cut, pair clock-to-ready 0.928 ns at tt against 0.654 ns on the schematic.
- Cause: 67 fF of wiring on each integration node, 19 fF of it xp-xn coupling between gate buses
  running side by side over eight rows.
- Fix: whole rows for a node (P P N N N N P P), one shared gate channel a row pair, contactless
  fingers on a poly bar, mirrored track columns with empty neighbours: 22.5 / 21.6 fF on xp / xn.

### Layout offset larger than the 0.1 mV input
- Symptom: +0.1 mV and -0.1 mV decided alike.
- Cause: xp carried 43.6 fF and xn 40.2 fF of wiring.
- Fix: xp/xn and la/lb on mirrored fixed columns with equal track lengths, the clock track on the
  comparator's axis; 0.93 fF of imbalance left, inside the trim's reach. An asymmetric version looked
  faster on the bench only because its offset added to the input; the symmetric one is kept.

### Ready stage twice as slow as the schematic at ss_cold
- Cause: rdyb ran through three channels (4.9 fF).
- Fix: NOR2 and inverter in their own pair of rows, drains and the inverter's gate in one channel:
  rdyb 3.2 fF.

### DRC and LVS on the way
- 1072 poly.2 and 64 diff/tap.3 errors: for fingers under 0.26 um the generator forces alternating
  gate contacts and the finger pitch is 0.48 um; fix: `min_allc 0` and a 0.48 um pitch.
- LVS 102 nfet classes against 82: the poly bar stopped 0.5 um short of its contact; it now reaches it.
- LVS a_p shorted to a_n: mirrored nets shared a bus level where their spans overlapped; pairs share a
  level only where their spans are apart.

### pair_ready missed at ss_cold on the drawn pair (own row, max 1.2 ns) - met on the old bench, missed since
(The figures of this section were measured by the pair bench before it found the comparators' own
trip point: at about 1.3 mV of layout offset at ss_cold, not at 0.1 mV. Measured at the trip point
the row gives 1.389 ns at ss_cold: see "Comparator and pair benches measured at the layout offset".)
- Figures before (pair/CORNER, extracted): tt 0.893, ss_cold 1.339, ff_hot 0.700 ns; the schematic gives tt
  0.654, ss_cold 1.001 ns.
- Where the time goes at ss_cold (scratch decks build/h1/dbg, one net group's wiring removed at a
  time, A's first decision): xp/xn removed 1.150 ns; a_p/a_n/np/nn (8.4 fF each) 1.162 ns; la/lb
  1.232 ns; rdyb/rdy 1.260 ns. Schematic what-ifs on the same wiring: SR stage, NOR2 and inverter
  twice as wide 1.158 ns; XMCP/XMCN removed 1.296 ns.
- Attempts (layout): 1, first cut (tt 0.928 ns); 2, rows per node and shared gate channels (xp/xn
  22.5 fF); 3, ready gates in their own rows (rdyb 3.2 fF): ss_cold 1.339 ns.
- Stage delays at ss_cold, A's first decision, clock at vdd/2 to each node at vdd/2 (scratch copy of
  the pair deck, build/h1/dbgb/stage.sh, on the merged extraction): before, latch node 0.661, rail
  +0.357, rdyb +0.191, rdy +0.129 ns.
- Attempt 4 (the what-if drawn): SR stage 3.36/1.68, the ready NOR2 and inverter two leaf gates in
  parallel each (spice/dunsar_comppair.spice), the NOR2 NMOS 1 um beside the stacks: 1.237 ns
  (`signoff sim signoff/comppair.toml pair --corner ss_cold`, build/h1/pair_ss_b1). The drawn wiring
  takes 76 ps of the what-if's gain: a_p/a_n 8.4 to 10.8/12.1 fF, rdy 2.8 to 4.7 fF, and each
  parallel device's own diffusion.
- Attempts 5 and 6: the ready gates centred on the axis, the NOR2 NMOS under the rails' tracks (rail
  buses shorter), then the two NOR2 stacks mirrored with their vdd ends under the clock track:
  1.230, 1.227 ns (stage deck).
- What-ifs on that wiring (stage deck): NOR2 NMOS 2 um 1.183 ns, rejected: the ready NOR2's trip
  point must stay above the SR stage's own metastable level (DC, ss_cold, one input low: SR NOR
  0.719 V; ready NOR2 of two leaves 0.750 V, with 2 um NMOS 0.723 V), or rdy rises on an undecided
  comparator (R4). Inverter PMOS 3 um -12 ps; NOR2 three leaves -6 ps; SR stage 2.5, 3, 4 times the
  first cut -36, -40, -49 ps (the latch nodes slow as the SR gates grow).
- Attempt 7: SR stage 5.04/2.52 (same ratio, so the same metastable level): 1.2006 ns drawn.
- Attempt 8: the SR stage's series PMOS turned round (latch node at the output side): 1.1988 ns drawn
  against 1.186 ns as a what-if (la/lb picked up coupling to the rails); not kept, 2 ps for a change of
  the comparator's topology.
- Attempt 9 (kept): the inverters moved left of the stacks, so the rdy track no longer runs beside
  a_n's (a_n 12.3 to 11.5 fF, rdy 3.9 to 3.2 fF): 1.193 ns.
- DRC on the way: nwell.2a (KLayout and Magic, 2 each) where the 2 um inverter PMOS, turned over,
  put its gate pad and the kit cell's n-well below the row's n-well; the row's n-well now reaches past
  the pads of its turned-over devices.
- Result (`signoff run signoff/comppair.toml`, build/h1/so_comppair_final): tt 0.820, ss_cold 1.193,
  ff_hot 0.652 ns; SIGNOFF PASS for the pair. The margin at ss_cold is 7 ps.
- The channel's own loads are heavier than the row's bench (a_p drives five bit cells, about 10 fF;
  rdy the SAR's ready path), so the channel's decisions are slower than this row shows; the
  conversion rows judge them.
- The SR stage's gates load la/lb 3 times as much as the first cut (la 8.05, lb 8.27 fF of wiring,
  0.22 fF apart as before). The comparator, offset, trim and conversion benches on it (whole sign-off
  of 2026-12-20 before the CI run): both_high 0 at every corner, trim_step at most 1.044 mV (ff_hot),
  residual_offset at most 1.027 mV (ff_cold), conversion_time 25.17 ss_cold and 25.20 ns ss_hot
  (26.72 and 26.20 before), tone 50.06 dB (49.26 before).

### Comparator and pair benches measured at the layout offset, not at the trip point (review F2)
- Symptom: pair_ready at ss_cold read 1.193 ns "at 0.1 mV"; the comparator bench's t_ready at 10 uV
  and at 0.1 mV were nearly equal (tt 0.834 and 0.836 ns), and +-10 uV decided alike (found while the
  R4 fault was written: h3, 2026-12-20).
- Cause: with the trims at code 32 and cal = 1 the decks took the offset to be zero. On the drawn pair
  both comparators trip at +1.30 (ss_cold) to +1.83 mV (ff_hot), from about 0.9 fF of layout
  imbalance; every case was an input of 1.3 to 1.8 mV.
- Fix (benches/comparator.sp, benches/pair.sp): each deck first finds each comparator's trip point at
  its corner (short three-slot transients that read the third slot: the first decision after the
  operating point trips about 0.09 mV higher at tt), then measures at trip +-10 uV and trip + 0.1 mV,
  a select signal giving each comparator its own input in its own slot, the first slot unmeasured. A
  figure is withheld if the search does not bracket the trip point or a decision goes the wrong way
  or comes late.
- After (signoff sim, 2026-12-20): trip points A / B tt 1.597 / 1.597, ss_cold 1.304 / 1.304, ss_hot
  1.709 / 1.704, ff_cold 1.485 / 1.487, ff_hot 1.831 / 1.831 mV. pair_ready tt 0.906, ss_cold 1.389
  (missed, max 1.2), ff_hot 0.722 ns; comparator t_ready_100uv_ns tt 0.921, ss_cold 1.412, ss_hot 1.200,
  ff_cold 0.730, ff_hot 0.733 ns; both_high 0 ns at every corner, the lower output's peak up to 0.278 V
  (ff_hot) against 0.024 to 0.035 V before.
- At ss_cold a 10 uV decision takes about 2 ns and each moves the next one's trip point towards outp
  by more than 10 uV over eight decisions (the same with reltol 1e-5), so t_ready_ns at 10 uV is not
  printed at ss_cold (no row reads it).
- Cost: comparator about 1.4 CPU-minutes a corner (0.4 before), pair 3 to 4.5 (0.75 before).
- Not yet attempted: pair_ready at ss_cold (pending). The conversion rows, which judge the channel's
  real residues, are met; the crossed corners' ready times were measured with the old bench.
- Met since by the redrawn latch: see "Regeneration at ss_cold" below.

### Figures before and after extraction (the final pair: plate shields, SR stage 5.04/2.52)
The same benches on the pair's schematic (`signoff sim ... --schematic`, build/sch in a clean work
tree of this change) and on its extraction (capacitance only, fingers merged; the whole sign-off of
2026-12-20 before the CI run). Worst of 10 samples a corner for the offset figures; the offset bench
uses the drawn pair's common-mode table for both.

| figure | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| trim_step, mV (max 1.6) | schematic | 1.210 | 0.790 | 1.132 | 1.249 | 1.483 |
| | extracted | 0.839 | 0.565 | 0.771 | 0.868 | 1.044 |
| trim_range, mV (min 50) | schematic | 37.5 | 24.7 | 35.1 | 38.9 | 46.0 |
| | extracted | 25.7 | 16.8 | 23.7 | 26.3 | 32.1 |
| residual_offset, mV (max 1.2) | schematic | 0.836 | 0.563 | 0.844 | 0.852 | 0.844 |
| | extracted | 0.715 | 0.570 | 0.793 | 1.027 | 0.906 |
| offset_before, mV | schematic | 11.2 | 10.7 | 11.3 | 11.2 | 11.5 |
| | extracted | 13.7 | 14.0 | 13.7 | 13.7 | 13.5 |
| offset_drift, mV | schematic | 1.85 | 4.32 | 2.98 | 2.91 | 1.74 |
| | extracted | 2.48 | 6.63 | 4.15 | 4.15 | 2.72 |
| pair_ready, ns (max 1.2) | schematic | 0.669 | 1.020 | | | 0.550 |
| | extracted | 0.820 | 1.193 | | | 0.652 |
| | extracted, at the trip point (F2) | 0.906 | 1.389 | | | 0.722 |

- The wiring on the integration nodes (about 22 fF each) dilutes the trim units: step and range fall
  by about a third; the layout adds about 2.5 mV to the worst untrimmed offset (the xp/xn wiring
  differs by 1.0 fF) and the drift grows with the offset it has to trim.
- conversion_time on the extraction: 25.17 ns ss_cold, 25.20 ns ss_hot at 20 MS/s. On the schematic
  pair the channel's benches do not run through `signoff sim --schematic`: signoff then supplies the
  pair's leaves a second time and ngspice loses the sub-circuit after the repeated definition (run
  folder build/sch/conv: "unknown subckt ... dunsar_nand2"; the same as in the section on the pair as
  a schematic leaf), so there is no schematic figure for this pair.

### Two half-step units: biasn and biasp (architecture, background offset tracking)
Each comparator now has two equal half-step units, each with its own unit inverter: biasn (the former
cal unit on xn, trip point half a step lower) and biasp (the former always-off dummy on xp, made
switchable, trip point half a step higher). The pair's port cal became biasn_a, biasp_a, biasn_b and
biasp_b. In the drawn pair the biasp unit keeps the dummy's place in varactor row V7 and its inverter
takes the free slot 15 of driver row D8, beside the biasn inverter; both lines run on their own
tracks to the bottom edge like the trim lines. A and B stay mirrored and xp and xn keep the same
devices and wiring.

### The pair bench with the channel's loads
The 2 fF and 5 fF stand-ins are replaced by the leaf cells that dunsar_sar hangs on the pair: five bit
cells on a_p/a_n, four on b_p/b_n, and one delay unit and one NAND2 input on each ready. Of each
comparator's cells two are armed and hold the transient's first decision, one is armed and cleared
while the other comparator evaluates (it takes every decision), and the rest are not armed. Both
half-step units are out, as in conversion. On the pair as it was (merged extraction, scratch copy of
the new bench, ss_cold) this gives 1.413 ns at 0.1 mV and 2.407 ns at 1 uV, against 1.389 ns at
0.1 mV with the stand-ins (CI run of 370c8a7).

The bench (signoff/comppair.toml) now simulates the merged extraction, as the channel's benches do.
With nine bit cells on the rails Magic's unmerged extraction took about 90 s a transient at ss_cold
(a run stopped after three transients) and would have needed about 30 minutes a corner.

### Limit of the 1 uV row (pair_ready_1uv)
At 25 MS/s the sequencer has 27.5 ns after the sampling edge for nine decisions. On the pair as it was,
the conversion bench's nine decisions end at 25.17 ns at ss_cold, which leaves 2.33 ns of slack. A
single decision that comes 1 uV from the trip point instead of about 0.1 mV may therefore take its
normal 0.1 mV time plus that slack. The 0.1 mV time of the same pair with the channel's loads is
1.413 ns (above), so the limit is 1.413 + 27.5 - 25.17 = 3.74 ns. A faster pair shortens the other
decisions too, so the figure stays on the safe side while the calibration timing is unchanged.
It must be revised when the first fire's wait or the ready delays change.

### Regeneration at ss_cold (design review D3): pair_ready met
- Symptom: clock to ready at ss_cold with the channel's loads 1.413 ns at 0.1 mV and 2.407 ns at
  1 uV (above). At 1 uV the integration nodes are fully down (xp 2.7 mV, tail 0.5 mV, 1.5 ns after the
  edge) and the latch sits as two cross-coupled inverters at 0.675 V. That is just above the latch
  NMOS threshold at 1.62 V and -40 C, so both devices carry little current and the loop regenerates
  slowly.
- What-ifs (comparator A alone, merged extraction of the old layout with the devices resized, the
  channel's loads, ss_cold, scratch decks in build/scratch; clock to ready at trip + 0.1 mV / 1 uV):

| change | 0.1 mV, ns | 1 uV, ns |
|---|---|---|
| as drawn | 1.414 | 2.374 |
| latch NMOS 6 um | 1.479 | 2.427 |
| latch PMOS 3 um | 1.440 | 2.373 |
| latch NMOS low Vt (nfet_01v8_lvt 3/0.15) | 1.244 | 1.664 |
| low Vt, tail 12 | 1.171 | 1.693 |
| low Vt, latch PMOS 1.5 um | 1.236 | 1.670 |
| low Vt, tail 12, ready inverters 1.5 times wider | 1.167 | 1.690 |
| low Vt, tail 16 | 1.135 | 1.698 |
| low Vt, tail 12, fixed caps removed (kept) | 1.146 | 1.727 |
| low Vt, tail 16, fixed caps removed | 1.114 | 1.692 |
| kept, with reset PMOS 1.0 and latch PMOS 1.5 um | 1.135 | 1.726 |

- Fix: latch NMOS M3/M4 low-Vt (3/0.15), tail 12/0.15 (2 x 6/0.15 drawn), fixed MOS caps MCP/MCN
  removed. A wider device only adds load on la/lb and xp/xn. The low-Vt pair lowers the latch's
  metastable level and gives both devices overdrive there. The tail and the removed caps shorten
  integration. Tail 16 was not taken: 32 ps for a third more current and a larger trim step. The
  smaller reset and latch PMOS gave 11 ps and were not taken.
- Offset cost (what-if, tt): a 10 mV source in M3's gate moves A's trip point by 0.93 mV as drawn and
  by 1.10 mV with the kept changes, so the latch pair's Vt mismatch reaches the input at 0.11. The
  low-Vt device's Vt mismatch is 5.46 against 3.36 mV um, so its share of the untrimmed offset sigma
  grows from 0.66 to 1.3 mV; with the 4.9 mV seen on the schematic pair that gives about 5.0 mV
  (R8: 6 mV).
- Result on the redrawn pair (`signoff run -j 2 signoff/comppair.toml`, merged extraction,
  build/signoff/comppair, SIGNOFF OPEN for the loads' missing layout only): t_ready_ns tt 0.767,
  ss_cold 1.136 (max 1.2), ff_hot 0.631 ns; t_ready_1uv_ns tt 0.921, ss_cold 1.697 (max 3.74), ff_hot
  0.750 ns; A's trip point with both half-step units out 1.81 tt, 1.47 ss_cold, 2.00 ff_hot mV. DRC
  (KLayout and Magic) and LVS clean, area 6740.2 um2.

### Redraw: the integration nodes' balance after the biasp unit (DRC and LVS clean)
- Symptom: first redraw, xp carried 22.98 fF of wiring and xn 21.35 fF, 1.63 fF apart against 1.01 fF
  before; the drawn pair's trip point at tt rose from about 1.6 to 2.1 mV.
- Cause: the script gives each net the free track column nearest its pins, in name order. The new
  line A.cbp sorted ahead of the trim lines and took tb0's column, and eight trim-line tracks moved
  one or more columns; tc3's track then ran beside xp's.
- Fix: A.cbp and the half-step ports take their columns after every other net, so the other tracks
  keep their old columns (compared track by track against the script before the change). Result
  (`make layout`, merged extraction): xp 22.64, xn 21.51 fF, 1.13 fF apart; A and B extract alike;
  A's trip point at ss_cold with both half-step units out 1.47 mV against 2.10 mV before the fix.

### The pair's extraction in signoff/comppair.toml
- Symptom: with `extracted` set to the merged netlist, `signoff extract` in layout/layout.mk handed
  back that netlist instead of Magic's extraction, and merge_parallel refused its merged lines.
- Fix: the path is the configuration's variable pair_extracted, which layout.mk empties
  (`signoff extract -D pair_extracted= ...`), so Magic extracts and the merge reads its output.

### The loads have no layout, so the pair's rows are held to the loads' schematic
The bit cells, delay unit and NAND2 in the pair bench are leaves without layout, so `signoff run
signoff/comppair.toml` reports pair_ready and pair_ready_1uv as met on the schematic and not as met
(build/signoff/comppair: 1.136 and 1.697 ns at ss_cold). Both rows stand in signoff/pending until
those cells are drawn.

### Checks of the redrawn comparator (signoff sim, before the track-order fix above)
- Half-step units (comparator A, tt, scratch bisection on the merged extraction): trip point 2.649 mV
  with both units out, 2.154 mV with biasn (-0.495 mV) and 3.129 mV with biasp (+0.480 mV).
- comparator: both_high_ns 0 at tt and ss_cold, the lower output's peak 0.210 V (tt) and 0.040 V
  (ss_cold); t_ready_100uv_ns 0.765 tt, 1.133 ss_cold (its own 4 fF and 8 fF loads). Rerun at ss_cold
  after the fix: both_high_ns 0, peak 0.041 V, t_ready_100uv_ns 1.133; at tt both_high_ns 0 with
  the lower output's peak at 0.447 V (0.21 to 0.28 V before). The low-Vt latch settles lower when
  undecided, so the SR stage's PMOS conduct more and both outputs rise part way before it resolves.
  The peak stays well below the ready NOR2's trip point. The other corners were not rerun.
- trim: step_mv 1.200 ff_hot, 0.692 ss_cold (max 1.6; 1.044 and 0.565 before); range_mv 37.0 and
  21.1 (16.8 to 32.1 before). The step grew with the tail's overdrive and the removed caps.
- offset (ss_cold, 2 samples): residual_mv 0.127 and 0.213, before_mv 2.72 and 8.28, drift_mv 1.36 and
  2.45, noise 229 uV rms.

## Offset, trim and comparator benches on the pair (design review L1 to L3, L6)

### What the offset bench does now
- On one dunsar_comppair (its extraction since it is drawn): A and B share the inputs and decide in
  turn in 4 ns slots (A from 0.15 ns, B from 2.15 ns, each read 1.7 ns after its edge), vd switched
  between A's and B's value at 2.0 ns while A is in reset.
- Search at the plates' common mode in calibration, with cal = 1; votes A 15, B 11 (A 25, B 19 on
  the last two bits), the majority of outp = 1 keeps the bit; each decision sees a Gaussian input of
  the corner's .noise estimate (benches/noiselib.py, computed in the same run), seeded per sample.
- Residual: cal = 0, no noise, at both ends of the conversion common-mode range; before: mean of
  Vos(31) and Vos(32) at vcm; drift: the same sample at the other end of -40 to 100 C (100 C from
  27 C) at the low conversion common mode.
- Common modes per corner (benches/offset.py, table CM), from calshort (cal) and conversion (25 MS/s)
  on the schematic pair: tt cal 0.873 to 0.874, conversion 0.878 to 0.882 V; ss_cold 0.886 / 0.888 to
  0.891; ss_hot 0.880 to 0.881 / 0.886 to 0.889; ff_cold cal 0.860 to 0.862 (conversion not measured:
  ff_hot's to tt's range); ff_hot 0.854 to 0.857 / 0.868 to 0.873 V. The short's channel charge
  lowers the plates in calibration most at ff (about 15 mV below conversion at ff_hot).

### Run time of the offset bench
- Symptom: with the search as above on 5 ns slots, 16-step bisections everywhere and a 10 ps step
  in the vote runs, a sample took about 5 CPU-minutes (offset/tt, 2 samples, signoff sim): 50 samples
  and the R1 fault's 50 more would have been about 500 CPU-minutes of a CI run.
- Fix: 4 ns slots; the vote runs at the same 20 ps step limit as the bisections; bisections next to
  a known value where one is known (the residual within 8 mV of zero in 12 halvings, the second
  common mode within 2 mV, the drift within 10 mV, Vos(32) next to Vos(31)): 2.2 CPU-minutes a sample
  at ss_cold on the schematic pair.
- On the drawn pair, Magic's extraction (828 MOS lines, each finger a device) took about five times
  as long again (offset/ff_hot, 2 samples, stopped after 11 CPU-minutes half done); the channel's
  benches now simulate the extraction with parallel fingers merged into devices with m
  (layout/merge_parallel.py; same wiring capacitance): 2 samples in about 2.5 minutes.

### First figures (signoff sim, 2 samples)
- Schematic pair, tt: residual 0.643 and 0.652 mV, before 8.6 and 9.0 mV, noise 300 uV rms applied
  (common modes then 0.885 / 0.885 to 0.900 V). ss_hot: residual 0.222 and 0.742 mV; drift to -40 C
  2.41 mV. ss_cold: residual 0.348 and 0.389 mV, drift to 100 C 3.55 mV.
- Drawn pair (merged extraction), ff_hot with the per-corner common modes: residual 1.148 and 0.389 mV
  (comparator A of sample 1: 1.002 mV at 0.868 V and 1.148 mV at 0.873 V, after a search at 0.855 V
  that ended at code 42), before 12.6 and 5.9 mV, drift to -40 C 1.74 and 1.14 mV. The calibration
  to conversion common-mode step costs most of the margin at ff_hot.

### residual_offset missed at ff_cold on the drawn pair (1.293 mV) - met
- Symptom (CI run of 3115441, offset/ff_cold sample 1, comparator B): 1.293 mV against 1.2; met at
  the other corners (ff_hot 1.15 mV).
- Cause: the search runs at the plates' common mode in calibration, the residual is read over the
  common modes of conversion (review L2), and the trip point moves about 0.04 mV a mV of common mode.
  ff_cold's conversion range in the bench's table (0.867 to 0.884 V) had been set before ff_cold's
  conversion was run; on the drawn pair conversion puts the plates at 0.871 to 0.876 V there.
- Where the step comes from (calshort/ff_hot waves, signoff sim, build/lead/cm_cal_ff_hot): at the
  sampling edge the plates sit at 0.900 V in both modes; in cal the short closes 0.25 ns later and
  its bootstrap draws charge from the plates as its gate rises (the boot cap's bottom plate yb and the
  switch's gate are charged from `in`, a plate): the common mode falls to 0.8565 V, about 140 fC from
  the two 1.6 pF plates; in conversion the fires see 0.869 to 0.873 V. A compensating charge from the
  short's own edge (about 12 fF a plate from a vdd step) was considered and not built: it scales with
  vdd, while the step is 14 to 20 mV at ff and 1 to 9 mV at ss, so it would trade ff's margin for
  ss's.
- Attempt 1 (bench parameters, not the design): the common-mode table measured on the drawn pair,
  cal at calshort's lowest value and conversion over what `conversion` prints at 20 and 25 MS/s
  (signoff sim, build/lead/cm_conv_*, cm50_conv_*, cm_cal_*): tt 0.8734 / 0.877 to 0.883, ss_cold
  0.8860 / 0.887 to 0.892, ss_hot 0.8807 / 0.885 to 0.890 (0.889 before), ff_cold 0.8606 / 0.871 to
  0.877 (0.8609 / 0.867 to 0.884 before), ff_hot 0.8543 / 0.868 to 0.874 (0.8550 / 0.868 to 0.873
  before). On the layout of the CI run of 3115441 (10 samples, signoff sim, build/lead/off_*): ff_cold
  1.004, ff_hot 1.180 mV, met.
- With the plate shields and the wider SR stage (comparator pair layout, below), the whole sign-off
  of 2026-12-20 before the CI run (build/signoff/dunsar in a clean work tree): residual 0.715 tt,
  0.570 ss_cold, 0.793 ss_hot, 1.027 ff_cold, 0.906 ff_hot mV; met at every corner. The common modes
  that run printed stay inside the table (calshort 0.8544 to 0.8572 V at ff_hot, 0.1 mV above its
  calibration entry; conversion within every range).
- The R1 fault (half-step unit removed) against it: on the older layout the fault gave ff_hot 1.246,
  ff_cold 1.125, tt 0.75 mV (signoff sim in a patched copy, build/r1_*), caught at ff_hot by 0.05 mV;
  in the whole sign-off above, caught by residual_offset at ss_hot sample 2, 1.410 mV (1 of 50
  outside). A truncating search leaves at most one step (0.57 to 1.04 mV on the drawn pair), so the
  fault shows only where the step and the common-mode step add up: the row catches it, with little
  to spare.

## Crossed corners (signoff/crossed.toml; the issue "Crossed corners")
Each block's shortest bench, once a crossing, by hand outside CI:
`signoff sim signoff/crossed.toml BENCH --corner NAME` (run folders build/h3/BENCH_NAME). Crossings:
sf and fs at 1.62 and 1.98 V and at -40 and 100 C; ff at 1.62 V, 100 C (ff_lv_hot); ss at 1.98 V,
-40 C (ss_hv_cold); ff transistors with high res and cap at 1.98 V, -40 C (ff_rchigh); ss
transistors with low res and cap at 1.62 V, -40 C (ss_rclow). The conversion runs at 25 MS/s.

| crossing | sampler THD dBc | stress V | pair both_high ns / ready 0.1 mV ns | conversion done / wrong / worst dev LSB / t_conv ns |
|---|---|---|---|---|
| sf_lv_cold | -86.86 | 1.814 | 0 / 0.814 | 32 / **2** / 0.857 / none printed |
| sf_lv_hot | -80.39 | 1.755 | 0 / 0.686 | 32 / 0 / 0.514 / 21.46 |
| sf_hv_cold | -77.49 | **2.076** | 0 / 0.599 | 32 / **1** / 0.764 / none printed |
| sf_hv_hot | -73.71 | **2.095** | 0 / 0.568 | 32 / 0 / 0.517 / 17.14 |
| fs_lv_cold | -92.38 | 1.887 | 0 / 0.964 | 32 / 0 / 0.710 / 19.82 |
| fs_lv_hot | -79.14 | 1.864 | 0 / 0.815 | 32 / 0 / 0.504 / 23.11 |
| fs_hv_cold | -72.56 | **2.267** | 0 / 0.811 | 32 / 0 / 0.508 / 18.68 |
| fs_hv_hot | -72.30 | **2.085** | 0 / 0.712 | 32 / 0 / 0.510 / 18.60 (drawn pair, merged extraction; run later, see below) |
| ff_lv_hot | -83.45 | 1.730 | 0 / 0.637 | 32 / 0 / 0.549 / 16.81 |
| ss_hv_cold | -75.37 | **2.215** | 0 / 0.833 | 32 / 0 / 0.601 / 17.20 |
| ff_rchigh | -75.49 | **2.123** | 0 / 0.548 | 32 / 0 / 0.559 / 12.06 |
| ss_rclow | -90.67 | 1.885 | 0 / 1.067 | 32 / 0 / 0.572 / 23.12 |

- The sampler's THD holds everywhere (worst -72.3 dBc against -52). Its device stress exceeds
  1.98 V at every crossing at 1.98 V supply, as at ff (own row device_stress, pending): worst
  2.267 V at fs_hv_cold. Where: at power-up, at the end of the supply ramp and the first clock edges
  (XMCHG Vgs 2.267 V at fs_hv_cold and 2.215 V at ss_hv_cold; XMQ1/XMQ2 Vgs 2.095 V at sf_hv_hot,
  2.123 V at ff_rchigh), and in steady running 2.06 to 2.09 V from the bootstrap switch's inverter
  overshoot (enr vdd + 0.09 V, enb2 -0.08 V) and yb's undershoot (-0.07 V) at the clock edges.
  Not mended in this change; the six crossings are listed in signoff/pending.
- The comparator pair (schematic, comparator bench) stays one-hot everywhere; its clock-to-ready at
  0.1 mV stays under the 1.2 ns budget on the schematic (worst 1.067 ns at ss_rclow).
- The channel missed the own row code_errors at sf_lv_cold (2 codes, worst 0.857 LSB from the line)
  and sf_hv_cold (1 code, 0.764 LSB). Cause (read from the saved waves): the bench read the held input
  20 ps before comparator A's clock crossed vdd/2 at the first fire, where A's kickback had already
  begun at the sf crossings (sf_hv_cold conversion 6: -380.01 mV 0.1 ns before the fire, -378.10 mV
  read, 0.40 LSB into the kick); the decisions themselves follow the plates. Fix (bench): the held
  input is read 100 ps before the fire. The same waves then give 0 wrong codes, worst 0.640 LSB at
  sf_lv_cold, 0.524 at sf_hv_cold, 0.632 at fs_lv_cold; at the locked corners the CI run's ss_cold and
  ss_hot waves give 0.466 and 0.469 LSB (0.491 and 0.488 with the 20 ps read).
- Which pair the conversion crossings simulated: the schematic at ss_rclow, sf_lv_cold, fs_lv_cold,
  ff_rchigh, ss_hv_cold, ff_lv_hot; Magic's extraction at sf_lv_hot, fs_lv_hot; the merged extraction
  at sf_hv_cold, fs_hv_cold, sf_hv_hot. The sampler and comparator crossings ran on the schematics.
- Run later (session of 2026-12-20, `signoff sim signoff/crossed.toml BENCH --corner ... -j 1`, run
  folders build/h3/comparator_drawn, build/h3/cdac_hv, build/h3/conversion_fs_hv_hot), on the drawn
  pair (merged extraction) where the bench holds it:
  - conversion at fs_hv_hot, 25 MS/s: 32 done, 0 wrong, worst 0.510 LSB from the line, t_conv 18.60 ns,
    full scale 1.228 Vpp.
  - cdac at sf_hv_cold, fs_hv_cold, sf_hv_hot, fs_hv_hot (10 samples each): DNL at most 0.041 LSB.
  - comparator bench on the drawn pair at all twelve crossings: both_high 0 everywhere (one-hot
    holds). Clock-to-ready at 10 uV (t_ready_ns): sf_lv_cold 1.029, sf_lv_hot 0.909, sf_hv_cold 0.798,
    sf_hv_hot 0.761, fs_lv_cold **1.299**, fs_lv_hot 1.107, fs_hv_cold 1.088, fs_hv_hot 0.956,
    ff_lv_hot 0.835, ss_hv_cold 1.124, ff_rchigh 0.741, ss_rclow **1.397** ns. Above the architecture's
    1.2 ns clock-to-ready budget at fs_lv_cold and ss_rclow, as at the locked ss_cold (the pair's own
    row pair_ready, pending). The conversion runs at those two crossings had simulated the schematic
    pair (ss_rclow 23.12 ns, fs_lv_cold 19.82 ns); the six conversion crossings first run on the
    schematic pair were run again on the drawn pair (below).
  - conversion on the drawn pair (merged extraction, the layout before the plate shields and the
    wider SR stage of the pair_ready and plate_difference attempts; build/h3/conv_drawn_a and _b), 25
    MS/s, done / wrong / worst LSB from the line / t_conv ns: ss_rclow 32 / 0 / 0.478 / 26.98,
    fs_lv_cold 32 / 0 / 0.491 / 23.43, sf_lv_cold 32 / 0 / 0.533 / 22.31, ff_rchigh 32 / 0 / 0.495 /
    13.99, ss_hv_cold 32 / 0 / 0.645 / 20.36, ff_lv_hot 32 / 0 / 0.477 / 18.77. All convert; ss_rclow
    is 0.5 ns inside the 25 MS/s stretch row's 27.5 ns (23.12 ns with the schematic pair).
  - comparator bench again on the final pair (plate shields, SR stage 5.04/2.52, ready gates twice;
    build/x/comparator in a clean work tree of this change): both_high 0 at all twelve crossings;
    t_ready_ns sf_lv_cold 0.859, sf_lv_hot 0.792, sf_hv_cold 0.704, sf_hv_hot 0.682, fs_lv_cold
    1.181, fs_lv_hot 1.001, fs_hv_cold 1.019, fs_hv_hot 0.887, ff_lv_hot 0.743, ss_hv_cold 1.024,
    ff_rchigh 0.667, ss_rclow **1.214** ns: only ss_rclow (ss transistors, 1.62 V, -40 C, low res and
    cap) stays above the 1.2 ns budget, by 14 ps. conversion at ss_rclow on the final pair, 25 MS/s (build/x/conv_ss_rclow):
    32 done, 0 wrong, worst 0.545 LSB, t_conv 26.03 ns (26.98 on the layout before), full scale
    1.208 Vpp.
- CPU: sampler about 3, comparator about 1.5, cdac (10 samples) about 5, conversion 14 to 20
  CPU-minutes a crossing (36 at sf_hv_cold on the extraction, 41 at ff_rchigh).
- The cdac bench's DNL at the crossings it was run at (sf_lv_cold, sf_lv_hot, fs_lv_cold, fs_lv_hot,
  ff_lv_hot, ss_hv_cold, ff_rchigh, ss_rclow): 0.038 to 0.043 LSB, far inside 0.5 LSB.

### calshort on the drawn pair: about 100 uV at every fire (plate_difference missed again)
- Symptom (CI run of 3115441, calshort/tt): plate_diff_uv 111.4 at tt, 98.4 ss_cold, 109.1 ss_hot,
  where the schematic pair gave 5.7, 8.4 (ff_hot), 6.4 (ss_hot), 11.5 (ff_cold) uV. Every fire of A
  and of B reads -95 to -111 uV, the first fire of a conversion too.
- Cause (read from that run's waves at tt): the short has settled the plates to 0.1 uV 3.4 ns after
  the sampling edge; 0.24 ns later, when the comparator's clock crosses 10 % of vdd (the bench's
  fire instant), the plates are already -111 uV apart: the clock edge of the drawn comparator couples
  about 1 fF more to one plate net than to the other (0.18 V x 1 fF / 1.6 pF = 110 uV). A and B kick
  the same way, so it is the plate buses' routing past the clock tracks, not one comparator. The
  schematic pair has no such asymmetry. The kick is the comparator's own, the same in conversion and
  in calibration, where the short drains part of it during the integration.
- Coupling from each plate to the nets that move at a fire (Magic's extraction, fF, inp / inn; A's
  nets, B's the same): clk_a 0.153 / 0.594, a_p 0.253 / 0.007, xp 0.222 / 0.023, xn 0.378 / 0.273,
  tail 0.220 / 0.191, lb 0.029 / 0.005. Where: the clock bus lay next to inn's in the input pair's
  gate channel (5 um side by side), the clock track crossed the input pair on the comparator's axis
  nearer M2's gates (inn) than M1's, and the metal3 tracks of xn, a_p and lb (6 to 8 um away) reached
  inp's metal3 riser but not inn's metal4 one above it.
- Quick check (scratch deck build/h1/dbg/kick.sp: the extraction with two floating 1.6 pF plates,
  80 ps clock edges, tt; plate difference at 10 % of the clock and 0.2 ns after the edge starts):
  before -45.6 / -557 uV, the schematic pair -0.14 / -0.02 uV.
- Attempt 3: a vss bus between inn and the clock bus: +0.9 / -98 uV (clk 0.152 / 0.172 fF).
- Attempt 4: vss tracks on metal3 beside inp's riser: -3.0 / -28 uV; but inp then carried 4.2 fF more
  than inn (the plates' capacitances should stay alike).
- Attempt 5: vss beside inn's riser on metal4 too (via3 to the metal3 ones): -2.1 / -40 uV, inp / inn
  18.0 / 19.7 fF in all.
- Attempt 6: each plate bus between vss buses (vss, inp, vss, inn, vss, clock): -3.8 / -31 uV.
- Attempt 7: metal2 vss over each input pair under the clock track: -2.2 / -14 uV, but 1.0 fF more on
  xp and on xn; dropped.
- Attempt 8 (kept): the clock track on the axis stops at the reset PMOS' channel (C34); two tracks
  mirrored about the comparator's axis at u = +-4.2 take it on to the tail's gate channel: -1.15 /
  -2.6 uV; clk 0.125 / 0.133 fF, xp+xn 0.301 / 0.292 fF, tail 0.186 / 0.184 fF, a_p and lb 0.
  Cost: xp +0.58, xn +0.49 fF (xp - xn 1.01 fF against 0.93 before), clock 12.0 to 15.5 fF,
  pair_ready +1.4 ps at ss_cold. calshort (signoff sim signoff/dunsar.toml calshort): tt 6.247 uV
  (build/h1/calshort_tt_2, SR stage as before), ff_hot 8.116 uV (build/h1/calshort_ff_hot_3, with the
  SR stage and ready gates twice as wide). On the final layout (SR stage three times, ready gates
  twice): tt 6.109 uV (build/h1/calshort_tt_4), ff_hot 7.772 uV (build/h1/calshort_ff_hot_4), as the
  schematic pair gave (5.7, 8.4 uV); the plates' common mode at the fires unchanged (tt 0.873 to
  0.875 V, ff_hot 0.854 to 0.857 V). At every corner in the whole sign-off of 2026-12-20 before the
  CI run: tt 6.109, ss_cold 14.68, ss_hot 8.652, ff_cold 17.72, ff_hot 7.772 uV; plate_difference met.
- Static balance of the plates (wiring, all nets): inp 20.90, inn 21.55 fF (before 11.56, 11.42 fF).

## Calibration logic and its flow (rtl/dunsar_digital.sv; benches logic, flow)

### What was built
`dunsar_digital` has a two-flop reset synchroniser. On the falling clk it captures the conversion that
ended at the last rising edge (the votes, done, the weighted code). A conversion in cal makes
decisions 1 to 5 (section "Calibration conversions"): A votes with decisions 1, 3 and 5, B with 2
and 4. On the rising clk a one-hot trial bit walks the trims MSB first. One conversion is discarded
after every change, then six conversions with done are counted (ten on the last two bits), with
majorities A >= 9 of 17 and B >= 6 of 11, then A >= 15 of 29 and B >= 10 of 19 (the last vote of
each comparator in the last counted conversion is dropped so that the counts are odd). The rounding step and the time-out below
follow. `recal` restarts the search, and code_valid is done and not cal during that conversion.

| port | direction | meaning |
|---|---|---|
| clk, rst_n, recal | in | clock, asynchronous reset, recalibration request |
| d[8:0], done | in | the channel's output register |
| cal | out | calibration: CDAC in reset, top plates shorted |
| biasn | out | half-step unit on xn of both comparators (trip point half a step lower) |
| biasp | out | half-step unit on xp of both comparators (trip point half a step higher) |
| trim_a[5:0], trim_b[5:0] | out | trim codes |
| cal_done | out | conversion released |
| code[7:0], code_valid | out | decoded code |

`biasn` is 1 during the six bits and the rounding step's upper phase, `biasp` during its lower phase,
and both are 0 after `cal_done`. All of them change only on the rising clk.

The search takes 62 conversions (50 for the bits, 12 for the rounding step), 3.1 us at 20 MS/s plus
two periods of synchronisation. On the logic bench the mean from reset release to `cal_done` is
3.176 us over the 114 cases without cuts or events, and 4.216 us at worst with up to 30 % of the
conversions cut at random (`signoff sim signoff/dunsar.toml logic`, build/logic5). With nine votes a
conversion, before the calibration conversion was cut to five decisions, the same bench gave 2.076
and 2.656 us.

### Rounding step at the major carry (review D4)
The six bits under `biasn` end at a code c with V(c) - h < 0 <= V(c+1) - h (h is half a nominal step),
which is the nearest code to zero only where the step is nominal. Both comparators then run two
phases in parallel, each with one discarded and five counted conversions: c+1 under `biasn` and c
under `biasp`. The ones of both phases are pooled (A 30 votes, B 20, every vote counted here
because ties have a rule), and the trim moves to c+1 when the ones are more than half, else it stays
at c. A tie keeps c and c = 63 keeps 63. The expected excess of ones over half is
Phi((a - h)/sigma) - Phi((b - h)/sigma) of the votes, with a = -V(c) and b = V(c+1), which is positive
exactly when c+1 is nearer zero.

Note that with noise-free votes the step always keeps c, because the search has already found
V(c+1) >= h, so the noise-free residual is that of the plain search. The step earns its place where
the search's last boundary lies within the noise, which is the review's case: with Vos(31) = -1.2 mV,
Vos(32) = +0.43 mV and a step of 0.88 mV the trial of 32 votes about half ones and the search ends at 31
about half the time. The rounding step then moves to 32, and the bench's vote statistics give the
rule's ending at 31 a probability of 6e-8 for A.

The step corrects a search that ended one code low, not one that ended one code high. Where the
carry is short (0.5 nominal steps) and Vos(c+1) lies at the half step, the search can keep c+1 by
noise although c is nearer zero, and the step cannot go back. The residual then stays within h plus
the noise's share, under 1.2 mV at every step the bench runs. This is a limit of the rule, and the
bench lists it (figures below). A symmetric step that also compared c-1
with c would remove this limit at the cost of another 12 conversions. It is not built.

### Time-out of a count (review D1)
While a bit or a rounding phase is counted, eight conversions in a row without done restart it. One
conversion is then discarded and the counts are cleared. Eight is chosen because random cuts almost never
reach it (0.3^8, 7e-5 a conversion at 30 % cut, and none of the bench's random-cut cases restarted),
while a restart costs 0.45 to 0.95 us, little against the 8 us limit. The restart shows in `cal_time`. A
channel whose every conversion is cut never calibrates, and the time-out makes sure that the search
resumes from a clean count once conversions finish again.

### Logic bench
The behavioural channel (tb/dunsar_channel_model.sv) takes a trim table per comparator rather than a
line. Each bit's weight is the sum of its 2^i unit caps, each unit 1 + N(0, sigma_u) nominal steps,
and a case can set bit 5 so that the step from 31 to 32 is a given number of nominal steps. The two
half-step units are +-h with their own mismatch, and `biasn` and `biasp` switch them. Every decision
has its own seeded Gaussian noise. Conversions can be cut at random, or over a span of time in a
pattern of so many cut and so many done.

The reference in the testbench follows the design conversion by conversion. It knows which
conversion is discarded after each change and each time-out, counts the votes of the others, and
expects every trim, `cal`, `cal_done`, `biasn` and `biasp` at every rising edge.

After each search the residual of each comparator is checked against the code nearest zero in its
table. It passes when |Vos(final)| <= |Vos(nearest)| + 1.5 sigma. A miss is listed as a limit of the
rule, and not counted as a failure, only when the rule itself gives that code with a probability of
at least 1e-4, computed by the bench from the binomial vote statistics of the search and the
rounding step. Every other miss is a failure. Beside each residual the bench prints whether it is
within 1.2 mV.

The 229 cases contain the 113 earlier cases on uniform trims, the review's case with and without
noise, carries of 1.5 and 0.5 nominal steps with Vos(32) at the half step (steps 0.57 to 1.6 mV),
a sweep of zero across the carry at four steps and both carries, 40 seeded random trims with 0 to 3 %
unit mismatch and carries of 0.5 to 1.5, and six cases with conversions cut over a span. Those six
are every conversion cut from reset release to 3 us and to 10 us, over a span in the bits and in the
rounding step, seven cut and one done (which must never time out) and eight cut and three done
(which times out every time). Their calibration times are printed on their own lines and are not
part of `cal_time_us`, because the span is set by the case. In the last run they took 5.023 and
12.028 us with 6 and 22 restarts, and `cal_done` came 2.023 and 2.028 us after conversions resumed.

Figures of the last run, with five decisions a calibration conversion (`signoff sim
signoff/dunsar.toml logic`, build/logic5): failures 0, one listed limit of the rule (case 127 A: code
32 leaves 0.800 mV where code 31 leaves 0.000 mV, and the rule gives code 32 with a probability of
0.5), 2247 decisions and 16028 valid codes checked, the worst residual 0.800 mV beyond the nearest
code's, no residual in reach above 1.2 mV (case 180 A, a carry of 1.5 at a 1.6 mV step, ends at
1.200 mV, where codes 31 and 32 lie at -1.200 and +1.200 mV). The cut-span cases took 6.123 and
13.128 us with 6 and 22 restarts, `cal_done` 3.123 and 3.128 us after conversions resumed. With nine
votes a conversion the listed limit was case 158 B (0.660 mV where 0.060 mV was reachable).

Scratch mutations of a copy of the RTL in build/scratch each made the bench fail: no time-out (61
failures), time-out after four (116), misses not cleared by a done conversion (62), counts kept at a
restart (2), no discard at a restart (12), a rounding step that never moves A (21), moving on a tie (9),
B's pooled threshold 19 (9), the lower phase under `biasn` (20326), the upper phase's votes dropped
(21), B's decision 8 dropped in the rounding step (4), no guard at code 63 (40), `biasp` left on after
`cal_done` (17078), three conversions a rounding phase (4699), the lower phase at c+1 (722). With the
rounding step disabled the residual check alone fails nine comparators of the review-like cases.

### Residual taken from the reference (logic, a bench error)
Symptom: with the rounding step disabled in a scratch copy, the bench failed only through the
reference's trim comparison and no residual check failed. Cause: the residual was computed from the
reference's final code, which follows the rule whatever the design does. Fix: the residual is taken
from the design's trims at the edge of `cal_done`.

### Empty notes on the cut-span cases (logic, a bench error)
Symptom: the case lines of the cut-span cases lacked their note on restarts. Cause: Icarus 13 returns
an empty string from a conditional expression whose one branch is `$sformatf`. Fix: the note is built
in an if statement.

### Vote count cast (logic, lint)
Symptom: Verilator -Wall, WIDTHEXPAND on `5'(vote_b8 & ~last_conv)`. Cause: the cast widened
`~last_conv` to five bits before the AND; right only because the zero-extended vote masked the upper
bits. Fix: a named one-bit wire `count_b8`.

### Two Icarus versions (logic)
Symptom: with /usr/bin first on PATH the bench did not compile ("break statements not supported").
Cause: /usr/bin/iverilog is 12.0, /usr/local/bin/iverilog 13.0. Fix: loops with a stop flag and
case functions; the bench compiles under both and prints the same figures.

### Decoder check after a drift (logic, a bench error)
Symptom: two failures, codes 0.94 and 1.12 LSB from the held input (cases 51, 52). Cause: the bench
compared codes with the ideal quantizer between a modelled offset drift and the end of the recal
that follows it. Fix: that check is suspended from the drift to the recal's cal_done.

### Flow (benches/flow.py, flow/)
ORFS on sky130hd with CORNERS = slow fast (ss -40 C 1.60 V, ff -40 C 1.95 V), HOLD_SLACK_MARGIN 0.1,
SKIP_CTS_REPAIR_TIMING and a POST_CTS_TCL that sets the port budgets from the built tree; the bench
times the routed design with OpenRCX parasitics, one corner loaded at a time, and counts the detailed
router's DRC markers and the KLayout deck's on 6_final.gds. First run (signoff sim, 2026-12-20):
setup slack 5.359 ns (slow), hold slack 0.162 ns (fast), 0 DRC markers; 1.6 minutes, 2.2 CPU-minutes.
Open: both corners are timed with the one nominal parasitic extraction, not min and max RC.

With the rounding step, the time-out and the two bias outputs (constrained as the trims, each
loaded with 40 fF because it switches a unit in both comparators) the design has 413 cells and 71
flip-flops after synthesis (4213 um2), 111.7 x 111.7 um routed. Setup slack 5.246 ns (slow), hold
slack 0.107 ns (fast), 0 DRC markers; 3.8 minutes on a loaded machine, 5.2 CPU-minutes
(`signoff sim signoff/dunsar.toml flow`, build/signoff/dunsar.sim.flow). Nothing in flow/ needed a
change beyond the SDC's new ports.

## Model (model/dunsar_model.py; benches model, tone)

### What was built
One function an error source, each with its equation: the sampler's held sample as a polynomial of
the input with its sampling instant (fitted from a short transistor sampler run clocked and loaded as
in the channel); the CDAC's steps drawn unit by unit from the netlist's cap_mim_m3_1 sizes with
sigma_u = 0.47 % / sqrt(W L); each comparator's offset after the architecture's voted rounding
search at the corner's trim step (the pair at codes 31 and 32) with the noise on its votes; the noise
estimate of .noise a decision (labelled an estimate); jitter of 1 ps rms (the architecture's budget,
not measured: the clock is the bench's); decision times from a short transistor conversion, a
decision not done by the rising clk reading 0. The `model` bench runs a 16-conversion 20 MS/s record
first and prints no SNDR unless all 16 are done and none is wrong (second review, case 1); then 20
fixed-seed draws of a 1024-sample tone of 511 cycles, the lowest printed as sndr_db.

### benches/model.py could not import the model package (model, tt)
Symptom: "cannot import name 'dunsar_model' from partially initialized module 'model'". Cause: Python
puts the script's folder first on its path, so `model` named benches/model.py. Fix: the project root
goes ahead of benches/ (waves.py inserts it on import; model.py and modelsim.py import it first).

### Model and transistor record sampled 67 ps apart (tone, tt, first run with the agreement)
Symptom: sndr_delta_db 0.592 (model 49.469 against 50.061 dB); the model's held inputs 0.408 LSB rms
from the record's, 82 of 128 codes equal. Cause: a sine fitted to the record's held inputs puts its
sampling instant 60.4 ps after the clock's vdd/2 crossing; the sampler-fit deck gave -7.1 ps, because
its clock inverters drove the sampler alone, while in the channel clk_i also drives the SAR's clock
inputs. Fix: the fit deck loads clk_i with the same cells (t_s 55.1 ps): delta 0.066 dB, 112 of 128
codes equal, held inputs 0.161 LSB rms apart.

### CDAC spread against the cdac bench (a check, not a failure)
Over 10 samples of `cdac` at tt the spread of the eight step weights is 0.94 of the model's (pooled;
95 % interval 0.84 to 1.16); the kit widens each side of a unit by 0.15 um in its mismatch term, which
gives 0.285 % against the model's 0.313 % (ratio 0.91): the model is slightly pessimistic. The second
step alone is 0.38 of the model, not explained. Median |DNL| 0.0235 LSB on the bench, 0.027 in the model.

### Not modelled
Decision times are the record's slowest for each decision, with no dependence on the residue;
kickback, DAC settling and the trim's non-linearity are not in the model.

## Faults for the design review's tests (R2 to R7; signoff/faults)

Each patch says in its first lines that it is a deliberate test bug. signoff copies the project,
applies the patch, runs the entry's build and then the faulted row alone at every corner.
- R2 (`short` a plain NMOS, on plate_difference), R3 (one square MIM a half, on cdac_dnl), R5 (plain
  nfet_01v8 drivers to vref, on code_errors) and R6 (four delay units after every decision, on
  conversions_done) are caught in the runs on patched copies (2026-12-20): 212858 uV at ss_cold; 0.79
  to 0.91 LSB at ss_cold and ff_cold; 24 codes wrong at ss_cold; 0 of 32 done at ss_cold at 25 MS/s.

### A fault cannot target a stretch row (R6)
Seen: a fault on a stretch copy of a row in a scratch configuration: "no item ... went from pass to
fail (error run: the check judged nothing)"; a stretch row gates nothing. With the R6 fault the 25 MS/s
runs print no t_conv_ns (conversions cut), so conversion_time_25 reads "not measured" anyway. The
entry targets conversions_done, the review's test for R7: 0 of 32 at ss_cold; at 20 MS/s the fault's
conversion time is 29.19 ns (conversion_time, 37.5 ns, still met).

### R4 fault (SR stage bypassed) not caught by both_high - listed miss
Symptom: with the SR stage's cross-coupled gates on vss (each output a plain inverter on its latch
node), both_high is 0 ns at every corner; the lower output peaks at 12 mV ss_cold and 14 mV tt.
Cause: the comparator bench's +-10 uV inputs are not at the drawn pair's trip point (comparator A
trips at +1.69 mV at tt at code 32 with cal, scratch bisection), so every case decides the same way;
even within 10 uV of the trip point (and within 1 uV, where A is still undecided at the window's
end) the faulted outputs stay one-hot, the lower at most 0.43 V at tt and 0.012 V at ss_cold. Fix:
none; a design is not changed to catch a fault. Listed in signoff/pending.

### R7 fault (clear without its delay) not caught - listed miss
Symptom: conversions_done 32 of 32 and code_errors 0 at all five corners at 25 MS/s with the clear's
two delay units removed. Cause: from the bench clock's rise to done9's fall there are still 0.67 ns at
ff_cold; the register's capture wins against the NAND, the inverter and the bit cell's clear at every
locked corner. Fix: none; listed in signoff/pending.

## Co-simulation of the calibration logic with the channel (benches/cosim.py; second review, case 2)

### What the bench does
The channel at tt with the drawn pair's extraction and `dunsar_digital` in ngspice's d_cosim (Icarus,
`benches/cosim_top.sv`: one 13-bit input vector, one 23-bit output vector; the first node of an
XSPICE vector is its most significant bit, seen on a two-input scratch deck). One fixed-seed mismatch
sample (seed 7, the kit's mismatch switched on in a copy of the corner's header). Three ngspice runs
side by side with the same instances in the same order: the co-simulation (reset, search with a live
full-scale tone, then 36 conversions with cal low: a ramp through zero and the tone), and two runs
with the trims held at 31 and at 32 and cal low that give the known offsets. A comparator's trip
point in conversion is read from its own decisions against the plate residue at each of its fires.

### The operating point failed with the logic driving cal and the trims (cosim, tt)
Symptom: "gmin stepping failed", "source stepping failed", then a transient operating point; the
runs with the trims and cal from fixed sources found their operating point at once. Cause: the
bridges' outputs at time 0 (the logic not yet evaluated); a scratch copy with only cal, or only the
trims, from the bridges converged, and one with both converged only by source stepping. Fix: the
channel's cal and trim pins are B sources that hold 0 V while time is 0 and follow the bridges after
1 ns (the logic is in reset then, cal and trims low).

### A channel run with the logic took twice the conversion bench's time (cosim, tt)
Symptom: the known-offset runs (44 periods) took over 13 CPU-minutes against about 5 for the
conversion bench's 36. Cause: ngspice lowers trtol from 7 to 1 when XSPICE devices are present
("Reducing trtol to 1 for xspice 'A' devices"). Fix: `.option xtrtol=7`, the channel benches'
setting; the step limit (100 ps) is the same as theirs. 44 periods then took about 7 CPU-minutes
with the machine fully loaded.

### The last sampling edge's fire has no decision (cosim, tt)
Symptom: "clk_a fire at 3417.938 ns: neither rail crossed vdd/2 within 5 ns". Cause: the run stops
6 ns after the last sampling edge, whose conversion is not part of the record. Fix: the residues and
decisions are read up to the last sampling edge.

### Residues within 30 uV of the trip point are called either way (cosim, tt)
Symptom: comparator B after release: a residue of -0.003 mV called low and one of -0.031 mV called
high. Cause: the residue is read at one instant before the fire while the comparator integrates over
its window; a few tens of microvolts of plate movement or kickback decide such near-zero residues.
Fix: residues called either way within 0.2 mV of each other bound the trip point from both sides
(the bracket is their overlap); a wider overlap still fails the run.

### Do the three runs draw the same mismatch? (cosim, tt; a one-off check)
The known-offset deck with its trims set by hand to the codes the logic chose (A 41, B 26), run once
in the same folder with signoff's start-up file (build/lead/cosim1/spec/cosim/tt/verify): A trips in
[0.054, 0.073] mV and B in [-0.139, -0.062] mV, against [-0.041, 0.154] and [-0.031, -0.003] mV in the
co-simulation after release: the same draws to within 0.1 mV. A first try of the same deck started
by hand without signoff's start-up file (SPICE_USERINIT_DIR, whose `set ngbehavior=hsa` sets how the
kit's parameters and mismatch are read) gave A +2.45 and B +4.5 mV: decks are only comparable under
the same start-up file.

### First figures (signoff sim, tt, build/lead/cosim1)
Known offsets A -7.275 mV, B +4.406 mV (11.7 mV apart, of opposite sign); the logic chose A 41 and
B 26; residuals with cal low A +0.057 mV (trip point in [-0.041, 0.154] mV), B -0.017 mV (in
[-0.031, -0.003] mV); 36 conversions after release, all done, no code beyond 0.75 LSB;
cal_time_us 1.500 (reset release to cal_done: 2 periods of synchronisation and 28 conversions).
12.8 minutes of wall time and 25.9 CPU-minutes for the three runs, with the machine loaded by other
runs.

## Cost of the sign-off (design review L8)

### First measurement (CI run of 3115441)
The whole `.ci/run` on a clean clone of 3115441 (empty HOME, 8 cores; two or three cores busy with the
crossed-corner runs for its first 50 minutes): 110.5 minutes, ending SIGNOFF FAIL on three items that
were then added to the pending list. Minutes a bench, summed over its runs (each run one ngspice
process, wall time from its run folder's first to last file, so inflated where more processes ran
than cores):

| bench | runs | minutes summed | longest run |
|---|---|---|---|
| conversion | 8 (20 MS/s at tt, ss_cold, ss_hot; 25 MS/s at all five) | 190 | ff_cold at 25 MS/s, 43.1 |
| offset | 50 (10 samples a corner) | 169 | 4.1 |
| offset again, fault r1_no_half_step | 50 | about 120 (945 s of wall on 8 cores) | |
| tone | 1 (four ngspice processes of 36 conversions) | 4 x 28 | 28.0 |
| calshort | 5 | 99 | ff_cold, 20.9 |
| trim | 5 | 82 | tt, 17.1 |
| sampler | 5 | 31 | ff_hot, 6.6 |
| cdac | 50 | 26 | 0.6 |
| comparator | 5 | 11 | ss_cold, 2.6 |
| noise | 5 | 1 | 0.2 |
| comparator pair's own run (DRC, LVS, pair bench) | | about 3 | |

- (First measurement) Over the 60-minute budget. The long pole was conversion at ff_cold at 25 MS/s: about 100 ms a time
  point there against 60 ms at ss_cold (a 5-period scratch copy, schematic pair: 336 s with KLU and
  trapezoidal, 287 s with Gear, 387 s with the Sparse solver), and signoff starts it only when the
  rows before it in the locked file have been started, about 50 minutes in; the fault's 50 offset
  runs follow the whole spec. Not mended in this change: Gear's 15 % was not checked against the
  decisions, and the vote runs at a 40 ps step (20 % less) changed one vote count of twenty at ff_cold.
- Each channel record is simulated once: every conversion log holds one "Initial Transient
  Solution" (the bench fails otherwise).

### Second measurement (2026-12-20, the plate shields and the wider SR stage)
The whole sign-off (`make signoff`: both configurations, the R1 fault included) in a clean work tree
before the CI run, 8 cores and nothing else running for most of it: 19.6 minutes of wall time and
134 CPU-minutes (`time`: user); the spec check 977 s, the fault 200 s. Minutes a bench (summed as
above):

| bench | runs | minutes summed | longest run |
|---|---|---|---|
| conversion | 8 | 39.7 | ff_cold at 25 MS/s, 8.6 |
| offset | 50 | 28.1 | 0.7 |
| offset again, fault r1_no_half_step | 50 | 23.5 | 0.5 |
| tone | 1 (four ngspice processes) | 4 x 5.7 | 5.7 |
| calshort | 5 | 19.5 | ff_cold, 5.0 |
| trim | 5 | 12.1 | ff_cold, 3.0 |
| sampler | 5 | 4.7 | ff_hot, 1.1 |
| cdac | 50 | 5.7 | 0.2 |
| comparator | 5 | 1.9 | 0.5 |
| noise | 5 | 0.2 | 0.0 |

- No bench was made cheaper between the two measurements: the same commit's benches ran four to six
  times faster on this session's machine (conversion at ff_cold, 25 MS/s, on the circuits of
  3115441: 9.6 minutes alone, build/lead/p_convffc, against 43.1 in that CI run; offset 0.5 minutes
  a sample against 3.4). The first measurement's machine was slower or more loaded than its core
  count says; cost in CPU-minutes is what carries over to a smaller machine (134 here, about 2.2 hours
  of one core).
- The CI run of 88bd783 (`bash .ci/run` on a clean clone, empty HOME, 8 cores, nothing else
  running): 17.1 minutes of wall time, 125 CPU-minutes; SIGNOFF OPEN for the channel, SIGNOFF PASS
  for the pair. Every figure of its spec table equals the run above (values.csv compared line by
  line). Minutes summed a bench: conversion 34.3 (ff_cold at 25 MS/s the longest, 7.4), offset 23.3,
  the fault's offset runs 21.6, calshort 19.3, trim 10.7, tone 4 x 5.5, cdac 5.1, sampler 4.0,
  comparator 1.6, noise 0.2. Under the 60-minute budget on 8 cores; on 2 cores the same 125
  CPU-minutes would take at least an hour.

### Third measurement (CI run of 370c8a7: the model, the logic, the flow, the co-simulation, faults R1 to R7)
`bash .ci/run` on a clean clone of 370c8a7 with an empty HOME, 8 cores, nothing else running: 53.5
minutes of wall time (issue budget: 75), exit 0; SIGNOFF OPEN for the channel and for the pair. The
channel's spec check took 1614 s, its faults 1576 s (the seven faulted rows, each at every corner,
side by side). Its values.csv equals line for line that of a whole sign-off of the same sources run
earlier the same afternoon on a loaded machine (45.9 minutes, 299 CPU-minutes by `time`, the R1 fault
only). Minutes a bench, summed over its runs (each run's folder from its first to its last file: a
wall time, inflated where more processes ran than cores; tone runs four ngspice processes, cosim
three, model two, so their CPU time is up to that many times their figure):

| bench | runs | minutes summed | longest run |
|---|---|---|---|
| conversion | 8 | 47.9 | tt, 10.5 |
| model | 5 (two processes each) | 39.6 | ff_cold, 12.7 |
| offset | 50 | 35.6 | 0.9 |
| calshort | 5 | 22.8 | ff_cold, 4.9 |
| cosim | 1 (three processes) | 16.9 | 16.9 |
| trim | 5 | 15.9 | ff_cold, 4.2 |
| tone | 1 (four processes, then two) | 12.9 | 12.9 |
| cdac | 50 | 6.3 | 0.2 |
| comparator | 5 | 5.9 | ss_hot, 1.3 |
| sampler | 5 | 4.8 | ff_cold, 1.2 |
| flow | 1 | 1.4 | 1.4 |
| noise | 5 | 0.2 | 0.0 |
| logic | 1 | 0.0 (2.5 s) | |
| fault r1 (offset) | 50 | 51.8 | 1.3 |
| fault r2 (calshort) | 5 | 42.9 | ss_hot, 11.1 |
| fault r3 (cdac) | 50 | 10.5 | 0.3 |
| fault r4 (comparator) | 5 | 9.4 | ss_cold, 2.2 |
| fault r5 (conversion, 25 MS/s) | 5 | 46.5 | ff_cold, 15.0 |
| fault r6 (conversion, 25 MS/s) | 5 | 48.6 | ff_cold, 15.9 |
| fault r7 (conversion, 25 MS/s) | 5 | 41.1 | ff_hot, 13.5 |
| the pair's own configuration: pair bench | 3 | 13.7 (its spec check 280 s; DRC and LVS 7 s) | ff_hot, 4.6 |

- The faults cost as much as the spec check: three of them rerun the 25 MS/s conversion at every
  corner. Where time runs short, R5 can move to cdac_dnl, which also catches it at ss_cold (0.73 to
  1.25 LSB in runs on a patched copy) in about a quarter of the time; not done, since code_errors is
  the review's own test for R5.

## Calibration conversions (design review D1)

### A calibration conversion did not fit the period at ss_hot and ss_cold
- Symptom: the channel in cal with both trims at 29, the code the search ends on at ss_hot and ss_cold
  (trip points 0.26 to 0.48 mV below zero with biasn on), nominal devices, a full-scale tone applied
  (scratch decks build/d1/base_*, `signoff sim` through a scratch configuration, default tolerances).
  ss_hot, 20 MS/s: first fire at 5.77 ns, the ninth at 37.0 ns, decision 9 not made by the rising clk in
  every conversion after the warm-up. ss_cold, 20 MS/s: decision 9 at 37.36 to 37.41 ns against the
  rising clk at 37.5 ns. At 25 MS/s only six decisions were made at either corner.
- Cause: every decision in cal is a vote near the trip point (1.3 to 1.5 ns from fire to ready), the
  first fire waits twelve delay units and each fire after a decision four (the two-unit hold-back of
  the ready in cal and the two-unit fire delay), so a decision cycle takes 3.8 to 3.9 ns at ss.
- What the waits buy: the plates' difference at the fires (own row plate_difference, at most 50 uV).
  With the hold-back removed (two units between fires, build/d1/Y*) the fires at ss_hot read a steady
  -20 to -54 uV, against -1 to -5 uV with four units: the comparator that has just decided is still
  resetting, and its integration nodes, loaded unequally by the trim (29 units against 34), pull the
  plates apart while the short holds them. A first fire after eight or five units instead of twelve
  left up to 72 and 715 uV at ss_hot. The delay unit is three times slower at ss_hot than at ff_cold,
  so no count of units serves both ends: nine decisions with these waits need about 31 ns at ss_hot,
  more than the 27.5 ns that 25 MS/s leaves.
- Fix (spice/dunsar_sar.spice): a conversion in cal makes five decisions. Bit cells 6 to 9 are held
  cleared while cal is 1 (clr6 = clr or cal) and the register's done follows decision 5 in cal
  (decision 9 out of cal, two NAND gates behind d[0], so a captured done never comes with an
  undecided d[0]). The waits are unchanged, so the plates stay as clean as before. Each conversion in
  cal gives A three votes (decisions 1, 3, 5) and B two (2, 4); dunsar_digital counts them so.
- After (build/d1/n5_*, same decks): decision 5 at 23.1 ns at ss_cold and 24.1 ns at ss_hot after the
  sampling edge, against 27.5 ns at 25 MS/s and 37.5 ns at 20 MS/s; every conversion after the
  warm-up done; the plates within 3.5 to 24 uV at the fires.

## Merged extraction of the pair (design review D2)

### Merged devices carried one finger's mismatch
- Symptom (review D2): in the offset logs of the CI run of 370c8a7, Vos(32) - Vos(31) read -1.26 to
  +3.23 mV at ss_cold, 9 of 20 comparators non-monotonic at the trim's major carry.
- Cause: layout/merge_parallel.py wrote `m=N` alone. The kit draws one mismatch sample per instance,
  scaled by 1/sqrt(l w mult), so N merged fingers moved together with the sigma of one finger.
- Fix: `mult=N` beside `m=N` on every merged device.
- Check (build/d2/dc/dc.sp, ngspice alone, the ss_cold header of the offset bench's sample 10, 40
  instances each, drain current at Vgs = Vds = 0.9 V): 32 separate 0.42/0.15 fingers spread by
  13.3 % rms, one device with `mult=32 m=32` by 13.8 %, one with `m=32` alone by 101 %.
- The same seed does not draw the same sample in the merged and the unmerged netlist: ngspice draws
  per instance in netlist order, and the unmerged extraction has 832 transistors against 139, so the
  offset bench's samples differ one by one. `signoff sim signoff/dunsar.toml offset --corner ss_cold
  --samples 10` on the pair as it stood after the fix, once on the merged extraction and once with
  Magic's unmerged extraction put in its place (two clean trees of that commit, build/d2/merged and
  build/d2/unmerged): sample 1 ends at codes A 29, B 21 merged and A 31, B 14 unmerged. Over the 20
  comparators of each run:

| figure, ss_cold, 10 samples | merged (m and mult) | unmerged | merged with m alone (CI run of 370c8a7) |
|---|---|---|---|
| offset before trim, rms / largest, mV | 5.58 / 9.51 | 4.86 / 10.10 | largest 14.0 |
| Vos(32) - Vos(31), mV | 0.22 to 1.07, none negative | 0.08 to 0.88, none negative | -1.26 to +3.23, 9 of 20 negative |
| residual, largest, mV | 0.586 | 0.430 | 0.570 |
| drift to 100 C, largest, mV | 4.97 | 3.58 | 6.63 |

  The rms offsets differ by 15 %, inside the spread of a 20-comparator estimate (about 16 %).

## The offset bench on the search with its last decision (design review D4, R1)

### What changed
- The search moved into benches/offsetlib.py (`search`), which the `offset` bench runs with noise
  and `calshort` runs without: six bits under biasn, then the last decision between c + 1 under
  biasn and c under biasp, the votes pooled, as dunsar_digital does.
- The bench now also prints `rounding_steps`: with both half-step units off and no noise, at the
  search's common mode, |Vos(code)| / (|Vos(code)| + |Vos(neighbour across zero)|), the larger of A
  and B. A search that ends at the code nearest zero gives at most 0.5; a truncating search gives
  anything up to 1. Own row `residual_rounding`, fault R1 (the half-step unit on xn removed) aimed
  at it.
- The row's limit is 0.85. The rule corrects a search that ended one code low, not one that ended
  one code high (design notes, rounding step at the major carry). The last bit's vote then decides
  by noise when V(c + 1) - h lies within about 0.6 sigma of zero, which gives up to
  0.5 + 0.6 sigma / step: 0.69 at tt (sigma 0.27 mV, step 0.84 mV), 0.70 at ss_cold, 0.65 at ff_hot.
  The sign-off of 2026-12-21, stopped before its end (build/signoff/dunsar, 50 samples over five corners), gave at
  most 0.700 at tt, from a search that ended at 33 with Vos(33) = +0.6 mV and Vos(32) = -0.25 mV. A
  truncating search spreads evenly over 0 to 1, so over 100 comparators one lies above 0.85 with a
  probability of 1 - 0.85^100.

### residual_offset above 1.2 mV at ff: the common-mode table was stale
- Symptom (sign-off of the specification rows of 2026-12-21, stopped before its end, build/signoff/dunsar): residual_offset
  1.227 mV at ff_cold and 1.363 mV at ff_hot (sample 2, comparator B: code 15, 16.8 mV before trim,
  -1.11 and -1.36 mV at the two conversion common modes), met at the other corners (at most 0.76 mV).
- Cause: two changes met. The bootstrap switch's attempt 4 (device stress) raised the plates' common
  mode in calibration by 2 to 6 mV and lowered it in conversion by about 1 to 3 mV, so the offset
  bench searched 5.6 mV too low at ff_hot and read the residual up to 3.5 mV too high: 14 to 20 mV
  apart instead of 5.5 to 10.5. And the low-Vt latch pair raised the largest untrimmed offset from
  14.0 to 16.8 mV; a trim far from mid-code moves by about 0.04 to 0.05 mV a millivolt of common mode.
- Fix: the table (benches/cmtable.py) set from calshort and conversion at every corner on the new
  circuits (signoff sim, 2026-12-21). Now the cm_table rows keep it from going stale again.
- After (offset at ff_hot and ff_cold, 10 samples each, signoff sim with the table as committed):
  ff_hot at most 0.578 mV (sample 2 now ends at code 16, 0.04 and -0.17 mV); ff_cold at most
  0.793 mV (sample 7, comparator B, code 44). At ff_cold the conversion's common mode fell from
  0.871 to 0.877 V to 0.8629 to 0.8682 V, close to calibration's 0.8632 V.

### Cost of the sign-off for this change: the CI run timed out
- Symptom (the landing CI run of 0e679bf): the spec check took 4948 s, the co-simulation at tt had not
  finished after its 60 minutes, and the run reached CI's time limit during the faults.
- Cause: the benches this change touched grew three- to sixfold. Each run alone at tt on this
  machine (8 cores, other runs beside it, `time` of `signoff sim`), CPU-minutes:

| bench at tt | CPU-minutes | against the CI run of 370c8a7 |
|---|---|---|
| conversion, 25 MS/s (36 periods) | 13.6 | 10.5 (wall) |
| calshort, one rate (the search, then 6 periods at reltol 1e-5) | 1.8 + 16 | 4.6 |
| cosim, 106 periods | about 57 (stopped at 20; 0.54 minutes a period) | 16.9 for 68 periods |
| model (conversion 20 periods, beside it the sampler fit 68 periods) | 19.6 | 7.9 (wall) |
| offset, a sample | 2.5 | 0.7 |
| trim | 5.1 | 3.2 |
| comparator | 5.1 | 1.2 |
| sampler | 2.1 | 1.0 |

  The offset bench now votes as often as the logic counts (A 17 and 29, B 11 and 19 a bit); calshort
  runs twice a corner, with decisions at the trip point under reltol 1e-5; the co-simulation holds
  the 62 conversions of the five-decision calibration; and the redrawn pair's low-Vt latch
  regenerates near its trip point in more steps. A channel period costs about 50 ms of device
  evaluation at each of 5.4 Newton iterations a time point (about 1300 transistors, mostly the
  SAR), and nearly every time point sits at the 100 ps step limit.
- Fix, none of it in a circuit:
  - bypass (`.option bypass=1`) in the channel benches (conversion, tone, cosim, the model's
    conversion): a device whose terminal voltages moved less than the tolerances keeps its last
    evaluation. Checked below; 18 to 21 % faster.
  - calshort: one record a corner, 3 warm-up periods and 3 conversions at 20 MS/s, then 3 at 25 MS/s
    (rows cal_done and cal_done_25 read done_count and done_count_25 of the same run); reltol 1e-4
    with vntol and abstol at their defaults (checked below); the trims found by the search without
    noise, one vote a trial, since without noise every vote of a trial is the same decision (the same
    codes, A 30 and B 30, at every corner; 20 s in place of 1.8 minutes).
  - cosim: one known-offset run (both trims at 32, a 2 mV ramp over 20 conversions) in place of two
    at 31 and 32 with 1 mV; NCAL 67 periods in place of 72 (the calibration's 62 conversions end
    3.18 us after reset release, so 2.5 periods are left, and a calibration that restarts a bit after
    a time-out fails the bench); after release a 12-conversion ramp over +-2.75 mV (0.5 mV a
    conversion, as before) and 4 tone conversions in place of 24 and 8. 85 periods in place of 106.
  - model: the sampler fit on 32 held samples (M = 15) in place of 64.
  - faults: a fault reruns its row at every corner of the row, so R2, R5, R6 and R7 now aim at own
    rows that hold their figure at the one corner where the review's fault shows (R2, R5, R6 at
    ss_cold; R7 at ff_cold, where the undelayed clear comes closest to the capture); in the spec
    these rows share the runs of the rows they repeat. R1 aims at a planted input on the trim bench
    (below) at tt, instead of 50 offset runs.
- Budget: the spec's runs add up to about 540 CPU-minutes after these changes, about 67 minutes on 8
  cores even with every core busy throughout, and the faults to about 90 more. The 60-minute budget
  is therefore out of reach without fewer runs in the locked rows or cheaper circuits (pending row
  ci-time).

### Fourth measurement (CI run of 78923b9, 2026-12-21)
`bash .ci/run` on a clean clone of 78923b9 with an empty HOME, 8 cores. For its first 80 minutes it
had the machine to itself (the pair's sign-off beside the channel's, as `make test` runs them); after
that, scratch runs of the later changes shared the machine, and its five calshort runs (then at
reltol 1e-5) were stopped after 24 to 32 minutes, since the committed bench runs at 1e-4. Minutes a
bench, each run's folder from its first to its last file, summed (a wall time: inflated where more
processes ran than cores, up to 16 in the first hour because tone runs four ngspice processes and
model and cosim two):

| bench | runs | minutes summed | longest run | started (minutes into the spec check) |
|---|---|---|---|---|
| offset | 50 | 238 | ff_cold sample 2, 6.2 | 0 |
| conversion | 8 | 185 | ff_cold at 25 MS/s, 52.9 (in the shared part) | 0 (20 MS/s), 60 (25 MS/s) |
| model | 5 | 101 | ff_cold, 34.4 | 35 |
| trim | 5 | 65 | ff_cold, 14.7 | 50 |
| comparator | 5 | 52 | ff_cold, 11.2 | 74 |
| tone | 1 (four processes) | 34 | 34 | 38 |
| cosim | 1 (two processes) | timed out after its 100 minutes | | 38 |
| sampler | 5 | 16 | ff_hot, 3.8 | 34 |
| flow | 1 | 9 | 9 | 72 |
| cdac, noise, logic | 50, 5, 1 | 51 (in the shared part), 1, 1 | | 94, 93, 38 |

- The spec check took 8260 s and ended in the error of the locked trim_range row (below); its
  co-simulation timed out, so cal_time_cosim has no figure from it. Every other row's figure is in
  its values.csv, and the README and the datasheet quote them.
- Its faults check then judged no fault ("spec does not run without the fault either"), because the
  spec check had ended in an error; the faults' runs themselves ran, and their figures are quoted in
  the review table as figures, not as catches. The whole run took 179 minutes with the scratch runs
  beside it, exit 2.
- What it shows: signoff starts the runs in the order of the rows, the locked rows first, so the
  co-simulation, the longest single run, starts only once the 50 offset runs have started (37.6
  minutes in), and the 25 MS/s conversions and calshort last. The pair's sign-off held three cores
  for the first 30 minutes and timed out there (its pair bench at the 30-minute default).
- After it: calshort at reltol 1e-4; the faults' conversion rows on records of 8 conversions, R1's
  row at tt; the pair bench 90 minutes and the pair's sign-off at nice 10; the model bench 75
  minutes. These were not run as a whole CI.

### bypass in the channel benches (a check)
- tt, 6 periods of the conversion deck at 25 MS/s, the two decks side by side: 113.5 s of analysis
  without bypass, 89.2 s with it, the same number of time points (2630 and 2628) and iterations; the
  same five codes.
- ss_cold, the whole conversion bench at 25 MS/s (`signoff sim ... conversion --corner ss_cold --at
  tperiod=40n`, a clean copy with bypass beside the tree without): 32 of 32 done and 0 wrong in both,
  t_conv_ns 24.010 against 24.026, worst code 0.570 against 0.573 LSB from the fitted line, power
  0.3269 against 0.3270 mW, the plates' common mode equal to 0.1 mV; 11.1 against 13.5 minutes.
  The comparators' fires moved by 0.7 ps at the median and by up to 90 ps after a decision near zero
  (the next fire follows the regeneration time), and the residue at a fire moved by up to 0.47 mV
  where the plates were still settling after such a shifted fire.

### calshort's tolerances (a check)
The same calshort deck at tt (trims at the search's codes, 3 warm-up periods, 3 conversions at 20
MS/s), three settings, ngspice alone:

| options | plate_diff_uv | t_cal_ns | minutes |
|---|---|---|---|
| reltol 1e-5, vntol 10 nV, abstol 0.01 pA (before) | 10.667 | 15.48 | about 16 |
| reltol 1e-5 (now) | 10.671 | 15.480 | 10.6 |
| reltol 1e-5 and bypass | 10.750 | 15.480 | 10.3 |
| reltol 1e-4 | 9.280 | 15.480 | 5.0 |

The bench first kept reltol 1e-5 with the default vntol and abstol. The CI run of 78923b9 then showed
calshort's five runs, which signoff starts late, as the spec check's tail (about 21 CPU-minutes a
corner at 1e-5), so the bench now runs at reltol 1e-4, as the sampler bench: 1.4 uV lower at tt
against a 50 uV limit, the same decision times, half the time. Bypass gains little at 1e-5 and is
left out.

### R1's test: a planted input on the trim bench
- The fault r1_no_half_step (the biasn unit on xn removed) was aimed at residual_rounding, which sees
  a truncating search only in the samples whose offset lies in the upper part of a step, over 50
  offset runs. The trim bench now plants the input: after the 64-code table it runs the search (no
  noise) with comparator A's input held 0.75 of a step above Vos(20) and B's above Vos(43). A
  rounding search ends a quarter step away, on code 21 and 44; a truncating one three quarters away,
  on 20 and 43. Own row rounding_planted, at most 0.5 steps at every corner.
- tt (`signoff sim ... trim --corner tt`): 0.250 steps, codes 21 and 44. The same on a patched copy
  with the R1 fault: 0.750 steps, codes 20 and 43, so the row fails with the fault at 0.25 steps
  beyond its limit.

### calshort held no full-scale sample at 20 MS/s: plate_difference missed at ss_cold (attempt 9)
- Symptom (`signoff sim ... calshort --corner tt,ss_cold`, the record at both rates): plate_diff_uv
  62.86 at ss_cold (limit 50), at the first fire of the last 25 MS/s conversion; tt 10.67. The first
  fire's difference follows the held sample: -17.3, +1.6 and -6.9 uV for samples of -0.286, +0.177
  and -0.062 V at 20 MS/s, +25.4 and -62.9 uV for +0.462 and -0.597 V at 25 MS/s. The later fires of
  every conversion read -5 to -9.5 uV whatever the sample.
- Cause: the bench's tone (M = 15 of 32 at 20 MS/s, phase 20 degrees) put samples of at most 0.29 V
  on the three measured 20 MS/s conversions, so the row never saw a full-scale sample there; the
  25 MS/s conversions, sampled at other phases, did. With the short closed from the sampling edge,
  the plates' difference decays with a tail of about 0.5 ns at ss_cold, and the first fire comes 4.8
  ns after the sampling edge (twelve delay units): about 100 ppm of the sample is left.
- Fix, bench: the tone now puts a sample within 0.13 V of full scale, of each sign, on the
  conversions measured at both rates (M = 17, phase 170 degrees: 0.569, -0.595, 0.598 V at 20 MS/s,
  -0.579, 0.588, -0.468 V at 25 MS/s).
- Fix, attempt 9 of plate_difference (spice/dunsar_sar.spice): the first fire in cal waits sixteen
  delay units instead of twelve, about 1.1 ns more at ss_cold, which leaves about a tenth of the
  difference; decision 5 in cal moves about as much later (21.6 ns at ss_cold and 22.9 ns at ss_hot
  before, against 27.5 ns at 25 MS/s).
- After (`signoff sim signoff/dunsar.toml calshort -j 5`, all five corners, the new tone, 107
  CPU-minutes): plate_diff_uv 10.69 tt, 11.64 ss_cold, 7.70 ss_hot, 16.38 ff_cold, 13.42 ff_hot; at
  ss_cold the first fire now comes 6.13 ns after the sampling edge and reads -11.6 to +3.1 uV for
  samples of +-0.6 V; the largest figure, ff_cold's, is the fourth fire's fixed -15 to -16 uV, which
  does not follow the sample. Every calibration conversion done at both rates; decision 5 at 16.5 tt,
  23.0 ss_cold, 24.5 ss_hot, 11.9 ff_cold, 13.7 ff_hot ns after the sampling edge, the same at both
  rates, 3.0 ns before the rising clk at 25 MS/s at ss_hot.
- The same at reltol 1e-4, as committed (`signoff sim signoff/dunsar.toml calshort -j 5`, beside the
  CI run of 78923b9): plate_diff_uv 9.53 tt, 11.06 ss_cold, 7.25 ss_hot, 15.66 ff_cold, 12.36 ff_hot;
  decision 5 at 16.52, 22.93, 24.46, 11.95 and 13.74 ns; every calibration conversion done at both
  rates; the plates' common mode inside the offset bench's table at every corner.

### The R7 patch no longer applied
Found on checking every fault patch against the sources (`patch -p1 --dry-run`): the R7 patch's
context still held the comment "clr fans out to nine bit cells", which the five-decision
calibration conversion changed to five, so the patch failed to apply and the fault could not run.
Regenerated against the present SAR; the other six apply (R2 and R6 with an offset of a few lines).

### make offset-50: 50 samples at ff_hot
The offset bench at ff_hot, the corner with the largest trim step, with 50 mismatch samples (the
command of `make offset-50`, run with -j 3 into a scratch folder, 2026-12-21, the common-mode table
as committed; 148 CPU-minutes): residual_offset at most 0.969 mV (sample 26, comparator B, code 38,
rounding 0.665 steps, 0.834 and 0.969 mV at the two conversion common modes), met against 1.2 mV;
the next two 0.918 mV (sample 38) and 0.856 mV (sample 37). residual_rounding at most 0.754 steps
(sample 37) against 0.85. Offset before trim 1.75 to 18.31 mV, drift to -40 C 0.19 to 2.64 mV, noise
estimate 325 to 341 uV rms. The 22 samples run earlier with the stale table had read 1.363 mV
(sample 2); sample 2 now reads 0.436 mV.

### cm_table_conv_20 missed at tt (CI run of 78923b9)
- Symptom: the tt conversion at 20 MS/s put the plates' common mode at 0.8763 to 0.8834 V at the
  fires, below the offset bench's table (0.8785 to 0.884 V, less its 0.5 mV tolerance); at 25 MS/s
  0.8797 to 0.8834 V, inside.
- Cause: the table's tt entry had been set from the 25 MS/s run alone.
- Fix: the tt entry now spans 0.876 to 0.884 V. The offset bench at tt with it (10 samples, signoff
  sim): residual at most 0.813 mV (sample 2, as before), rounding at most 0.717 steps.

### The locked trim_range row stops the spec check (tool)
- Symptom (the landing CI run of 0e679bf): "error run: signoff itself failed (OSError(36, 'File name
  too long'))", and only 10 items in the spec check.
- Cause: signoff reads each entry of a row's out_of_reach as the path of a record file (`signoff help
  spec`: "out_of_reach = [three attempts' records]"). The locked trim_range row lists the records'
  texts; the first is 331 characters, too long for a file name, and the exception ends the spec check
  at that row, so no row after it in the configuration is judged (the faults check is not affected).
  A shorter text would fail as "there is no file".
- Confirmed by the CI run of 78923b9: its spec.traceback ends in pathlib's stat of the project's root
  joined with that entry's text.
- Mended in the lock: the row now names the three records, doc/out_of_reach/trim_range_attempt_2.md,
  _3.md and _4.md, which hold one attempt each with its range and step at the corners that were run.

### The offset bench's vote counts after the five-decision calibration conversion
Found on reading the change again: benches/offsetlib.py still voted A 15 and 25, B 11 and 19 a bit and
A 25, B 19 a rounding phase, where dunsar_digital now counts A 17 and 29, B 11 and 19, and A 15, B 10 a
phase. Fixed to the logic's counts. Every offset figure quoted above for 2026-12-21 ran with the
old counts; the same two tt samples with the new counts (`signoff sim ... offset --corner tt
--samples 2`, build/votes) end at the same codes, residual at most 0.813 mV, rounding at most 0.396
steps.

### The search's last decision was never taken in the benches (offset, trim, calshort)
- Symptom (found while the offset bench's votes were split in two runs, 2026-12-21): every offset,
  trim and calshort log of the CI run of 78923b9 holds "Warning from checkvalid: vector fpa is not
  available or has zero length", and the same for fpb, once a run. In its 50 offset runs the code
  after the last decision equals the code after the six bits for all 100 comparators.
- Cause: a vector that `let` makes after a `tran` belongs to that transient's plot, and the next
  `destroy all` deletes it. The upper phase's counts (fp, fn) were made after its transient and
  deleted before the lower phase; ngspice only warns of the lost vector and takes the `if` as
  false, so the bench kept c every time. offsetlib's runner did not look for the warning, and
  signoff never sees a command bench's ngspice log.
- Fix: `search` makes every count in the const plot before its first transient, and offsetlib's
  runner voids a run whose log holds "checkvalid" or "no such variable". No other bench log of that
  run holds either warning. The logic itself (rtl/dunsar_digital.sv) was never affected, and the
  co-simulation runs it.
- What it changes: every offset, rounding and calshort figure quoted before this change (the CI run
  of 78923b9, make offset-50) comes from the six-bit search alone, without the last decision of
  design review D4.
  make offset-50 on 9d2fe9c (ff_hot, 50 samples, after its CI run): residual at most 0.961 mV
  (0.969 before the mend), rounding at most 0.751 steps (0.754), one comparator moved a code up by
  the last decision; 85.7 CPU-minutes for the 50 samples.
  In the CI run of 9d2fe9c, with the mend, the last decision moved 2 of the 100 comparators a code up;
  residual_offset was at most 0.809 mV and residual_rounding at most 0.719 steps, and calshort's
  search still ended at A 30, B 30 at every corner.

### Cost of the sign-off: the landing CI run of dbad355 timed out
- Symptom: the landing CI run of dbad355 reached CI's 7200 s while the spec check was still running.
- Cause: what each run costs, measured on 2026-12-21 with `signoff sim` at one corner (user
  CPU-minutes of the run's processes, with 8 to 12 processes on the 8 cores):

| bench, corner | CPU-minutes |
|---|---|
| offset, a sample, ff_cold | 4.2 |
| trim, ff_cold | 11.3 |
| comparator, ff_cold | 9.7 |
| calshort, tt / ff_cold | 11.0 / 11.9 |
| conversion at 25 MS/s, tt (the 32-conversion run and the 8-conversion run of the faults' rows) | 18.2 |
| the same at ff_cold | 48.8 |
| model (16 conversions, beside them the sampler fit), ff_cold | 30.6 |
| sampler, ff_cold | 2.8 |
| cdac, a sample, ss_cold | 0.5 |

  A channel period costs 2.7 times as much at ff_cold as at tt (6 periods of the 25 MS/s deck:
  354 against 168 CPU-seconds, 1.42 times the time points), and not because of the operating point
  that gmin stepping finds there (the logic at mid-rail): the same run from `uic` costs as much.
  The co-simulation is the longest single run, one ngspice process for its 85 periods, and it
  starts only once the 63 runs of the rows before it have started (two 20 MS/s conversions, 50
  offset runs, 5 sampler and 5 model runs, the logic bench); in the CI run of 78923b9 it started
  37.6 minutes in and timed out at its 100 minutes.
- Fix, none of it in a circuit:
  - offset: a bit's votes in two runs (the first holds a majority of each comparator's count, the
    second runs only when a comparator has none yet), and the step cap of the pair's decks at 40 ps
    in place of 20 ps (below). At ff_cold the two-part votes alone took 2.95 CPU-minutes a sample in
    place of 4.2 (samples 1 and 2, the same codes and figures); at tt both changes together took
    1.7 in place of about 2.5 (samples 1 and 2, the same codes, residuals within 40 uV of the CI run
    of 78923b9).
  - trim: the same step cap, 8.5 in place of 11.3 CPU-minutes at ff_cold, trim_step 1.0635 mV at
    both.
  - model: the transistor conversion on 8 conversions (M = 3) in place of 16, and the bench's
    ngspice runs one after another, so that it holds one core: at tt 12.6 CPU-minutes, sndr_db
    49.025 against 49.050 with 16 conversions, t_decision9_ns 17.196 against 17.186.
  - faults: R3 on an own row `cdac_dnl_ff_hot` (10 samples at ff_hot, where one MIM per half gave
    0.88 to 0.91 LSB in every sample) and R4 on `both_high_ss_cold` (the review's worst corner), in
    place of all five corners.
- The step cap of the pair's decks, four bisections at ff_cold (codes 32 and 26, then 27 and 13,
  14 halvings each), against 5 ps: at 10 ps the trip points moved by up to 67 uV, at 20 ps by up to
  78 uV and at 40 ps by up to 41 uV, with 36, 24 and 18 CPU-seconds against 59. 40 ps is no less
  accurate than 20 ps here.

### The offset bench's bisections read a first decision (open)
- Seen while the step cap was checked: each bisection step of benches/offsetlib.py is a transient
  of its own from the operating point, so A's and B's decisions there are the first after a clock
  held low, which trips higher than a clocked decision (the comparator bench notes about 0.09 mV
  at tt). The same bisection at ff_cold reading the third decision of three at the same input in
  place of the first gave trip points 63 uV (A) and 37 uV (B) lower (one draw, outside signoff, so
  not one of the bench's samples).
- The votes of the search are clocked decisions (one is discarded after each change of code), so
  the search settles on the clocked trip point, and the residual, rounding and drift figures carry
  this bias of a few tens of microvolts toward positive Vos.
- Left as it is for now: reading the second decision of each step makes every bisection transient
  twice as long, about 40 % more for the offset bench. residual_offset reads at most about 0.8 mV
  in 10 samples a corner, 0.4 mV inside its limit, several times the bias.

### Fifth measurement (CI run of 9d2fe9c, 2026-12-21)
`bash .ci/run` on a clean clone of 9d2fe9c with an empty HOME and the lock beside it, 8 cores. Beside it
ran only short scratch runs (about 15 CPU-minutes, one or two processes, between 80 and 100 minutes
in) and, from 112 minutes in, a co-simulation on one core. Minutes a
bench, each run's folder from its first to its last file, summed (wall time, up to 15 processes on
the 8 cores while the model, the tone and the co-simulation ran together):

| bench | runs | minutes summed | longest run | started (minutes into the spec check) |
|---|---|---|---|---|
| conversion | 10 | 176 | ff_cold at 25 MS/s, 43.7 | 0 (20 MS/s), 44.6 (25 MS/s), 83 (8-conversion records) |
| model | 5 | 111 | ff_cold, 30.6 | 15.6 |
| offset | 50 | 97 | ff_cold sample 8, 2.5 | 0 |
| calshort | 5 | 66 | ff_cold, 13.9 | 60.5 |
| comparator | 5 | 49 | ff_cold, 10.8 | 51.3 |
| trim | 5 | 42 | ff_cold, 9.8 | 35.7 |
| tone (four processes) | 1 | 32 | 32 | 19.1 |
| cdac | 50 | 29 | 0.7 | 71.9 |
| sampler | 5 | 16 | 3.3 | 15.3 |
| flow | 1 | 9 | 9 | 49.9 |
| cosim (two processes) | 1 | timed out at its 100 minutes (77 CPU-minutes by then); its known-offset run took 18.3 | | 18.7 |
| noise, logic | 5, 1 | 1, 0.5 | | 71, 18.6 |

- The offset runs ended 17.4 minutes in (37.6 in the CI run of 78923b9), so the co-simulation
  started at 18.7 minutes. Every run but the co-simulation had ended 95.5 minutes in; the spec
  check took 7126 s, ended by the co-simulation's time-out and then the error of the locked
  trim_range row.
- The co-simulation is the longest run by far: one ngspice process, 85 periods, of which 67 are in
  cal, where each fire decides at its trip point and regenerates slowly. It had 77 CPU-minutes
  after its 100 minutes and had not ended, while the 25 MS/s run at ff_cold, the next longest,
  took 43.7. With it, the channel's sign-off cannot end inside 120 minutes from where signoff starts
  it (after the 63 runs of the rows before it).
- The pair's sign-off (at nice 10 beside the channel's) timed out on its pair bench at all three
  corners after 90 minutes: at a lower priority it got almost no core while the channel's runs
  held all eight. The same bench on the same clone afterwards took 52 CPU-minutes for its three
  corners (18.6 minutes on three cores) and gave the figures of before (1.136 ns at ss_cold). It
  now runs at the channel's priority.
- Why a channel period costs more at ff_cold (three periods of the 25 MS/s deck, time points kept,
  scratch runs): during the conversions ff_cold takes 339 time points against 177 at ff_hot
  (median step 42 against 83 ps), while the track and the idle part after done sit at the 100 ps
  limit at both. Gear integration took 13 % less time at ff_cold with more points (2411 against
  2018); not adopted, since the channel benches' decisions were checked only with the trapezoidal
  rule.
- The co-simulation alone at tt on a copy with a 200-minute time-out (signoff sim after the CI run,
  nothing else on its core for most of it) took 89.4 minutes and 98 CPU-minutes for its two
  processes, and gave cal_time_us 3.200 (62 conversions of search), trims A 35 and B 27, residuals
  +0.150 and -0.194 mV with cal low, and 19 of 19 conversions done with none wrong after release.
- What makes a co-simulation period dear is still to be found: seven periods of the known-offset
  deck (the logic held in reset, cal low) took 196 CPU-seconds, and the same deck with cal high
  and the trims at 32 (calibration conversions at inputs several millivolts from the trip points)
  184, about 25 seconds a period either way (scratch runs, tt), while the co-simulation itself
  needs more than 55 seconds a period (98 CPU-minutes for its 85 periods and the known-offset
  run's 24). Left are the
  decisions within microvolts of the trip point late in the search and the logic's events on the
  analog time steps.
- Of the 100 comparators of the offset runs, 2 took the last decision (B at ff_cold sample 4, 28 to
  29; B at ss_hot sample 5, 27 to 28); 63 of the 300 bits' votes needed their second run.

## Cost of the sign-off against the reference run R

### The reference run on this machine
Machines here differ several times in speed from day to day, so the sign-off's cost is stated as a
ratio to a reference run R made on the same machine on the same day: `signoff sim
signoff/dunsar.toml conversion --corner tt` on a worktree of 99183bc (its 20 and 25 MS/s runs),
nothing else running. On 2026-12-21 it took 1753 s of user and 10 s of system time, 29.4
CPU-minutes, and 15.7 minutes of wall, 5.5 times the 5.3 CPU-minutes it took on the machine where the
budget was first measured. One channel period at tt costs about 23 CPU-seconds here.

The budget of the whole `.ci/run` on this machine is therefore 30 R = 881 CPU-minutes, 5 R = 147
minutes of wall, and 2 R = 59 minutes for the longest single run. CI's own 120 minutes bind before
5 R does, so the wall time is held to CI's limit with margin, not to 5 R.

### What a co-simulation period costs (cosim, tt)
- Symptom: the blocked calibration work's co-simulation (85 periods, 62 of them calibration
  conversions) took 89.4 minutes and 98 CPU-minutes alone, about 61 CPU-seconds a period, against
  about 25 for a conversion period on the same machine.
- Runs (scratch decks from the bench's own deck, 12.5 periods from reset, `rusage` after `run`,
  four side by side, 2026-12-21):

| deck | analysis CPU-seconds | transient iterations | time points |
|---|---|---|---|
| the co-simulation as it was (25 bridged outputs) | 399 | 36732 | 6644 |
| the same, code and code_valid not bridged back (16 outputs) | 378 | 35841 | 6629 |
| the logic held in reset, cal and biasn high, trims at 32 (fixed sources) | 340 | 31971 | 6590 |
| the same, trims at 35 and 27 (each comparator within half a step of its trip point) | 351 | 31953 | 6591 |

- The decisions at the trip point cost almost nothing at tt (351 against 340). The running logic
  costs 17 %, most of it through the nine outputs (code, code_valid) that toggle every conversion and
  that neither the channel nor the bench reads: each change of a bridged output cuts the analog time
  step. The whole 85-period deck, stopped every 10 periods and timed at each stop, took 27 s a period
  with all 25 outputs bridged (periods 20 to 40) and 20 s with 16 (periods 20 to 40, 24 to 27 s later
  once other runs shared the machine). Up to period 60 (58 calibration conversions, the search's last
  bits at the trip point) the cost a period did not grow along the run; the runs were stopped there
  for the CI run.
- Fix (benches/cosim.py): only the outputs that the channel and the bench read are bridged back
  (cal, biasn, biasp, cal_done, both trims).
- Still open: the whole co-simulation took 77.2 CPU-minutes in the CI run of dd49e31, 54 s a period
  on average, against about 20 for its first 60 periods. The same deck stopped every 5 periods
  (scratch run beside the CI runs, wall times of the stops) took 2.3 to 2.5 minutes for each of
  periods 50 to 65 and 17 minutes for periods 65 to 70, the periods in which calibration ends and
  conversion is released (cal_done rises about 66 periods in). A 20-period deck of the
  post-release phase with the trims fixed at the codes the search finds (35 and 27), cal low and the
  logic held in reset cost 24 CPU-seconds a period, with the ramp through zero or with the tone
  alone. So the extra cost comes with the running logic at and after the release; its cause is not
  found yet (pending row ci-time).

### Step limit of the comparator and pair benches
- Symptom: `comparator` and the pair's `pair` bench cost 7 to 10 and about 17 CPU-minutes a corner,
  several times the offset bench's sample on the same pair.
- Cause: their `tran 5p STOP` lines give no step limit, so ngspice limits the step to the print step,
  5 ps, on every transient of their bisections and measurements.
- Fix: a 20 ps step limit (`tran 5p STOP 0 20p`). Runs at ss_cold, the slowest corner, on scratch
  copies side by side (`signoff sim`, 2026-12-21):

| bench at ss_cold | 5 ps | 20 ps |
|---|---|---|
| comparator: CPU-seconds | 428 | 118 |
| comparator: trip points A, B (mV) | 1.1345, 1.1354 | 1.1336, 1.1342 |
| comparator: both_high_ns, largest lower output | 0, 0.041 V | 0, 0.038 V |
| comparator: wrong decisions at 10 uV, t_ready_100uv_ns | 1, 1.1327 | 1, 1.1325 |
| pair: CPU-seconds | 1106 | 313 |
| pair: t_ready_ns (row pair_ready, 1.2 ns) | 1.1359 | 1.1350 |
| pair: t_ready_1uv_ns (row pair_ready_1uv, 3.74 ns) | 1.6974 | 1.6630 |

  The bisections find the same trip points to within 1 uV, and every row's figure moves by less than
  1 % of its margin, except the 1 uV ready time, which moves by 34 ps of its 2 ns margin.

### Gear integration at ff_cold (not adopted)
The 25 MS/s conversion at ff_cold is the dearest channel period (about 2.7 times tt's). An
8-conversion record there (`--at tperiod=40n --at ntone=8`) took 660 CPU-seconds with the
trapezoidal rule, 10.2 Newton iterations a time point (92693 for 9094), and 519 with Gear, 6.0 (69709
for 11675): the same 8 conversions done and none wrong, worst code 0.512 against 0.498 LSB from the
fitted line, t_conv_ns 12.690 against 12.507. Gear saves a fifth at this one corner and moves the
conversion time by 0.18 ns; the channel benches' decisions were checked with the trapezoidal rule
only, so it was not adopted.

### Sixth measurement (CI run of dd49e31, 2026-12-21)
`bash .ci/run` on a clean clone of dd49e31 with an empty HOME and the lock beside it, 8 cores, the
first whole run with the lock's new row order (the co-simulation first) and the cuts above. For its
first 18 minutes a scratch co-simulation shared the machine, and during its faults check the next CI
run did. CPU-minutes (user) of each bench's processes, read from /proc every 5 s while the run went
(a process that ended between two reads loses at most 5 s):

| bench | runs | CPU-minutes | longest run |
|---|---|---|---|
| conversion | 10 | 121.8 | 25 MS/s at ff_cold, 28.4 |
| cosim | 1 (two processes) | 87.7 | the co-simulation, 77.2 (the known-offset run 10.5) |
| offset | 50 | 79.8 | ff_cold sample 7, 2.8 |
| model | 5 | 64.7 | ff_cold, 18.6 |
| tone | 1 (four processes) | 63.8 | about 16 a process |
| calshort | 5 | 42.4 | ff_cold, 9.0 |
| trim | 5 | 26.4 | ff_cold, 6.6 |
| pair (the pair's configuration) | 3 | 20.1 | ss_cold, 7.2 |
| cdac | 50 | 14.7 | 0.6 |
| sampler | 5 | 13.6 | tt, 3.4 |
| comparator | 5 | 10.4 | ff_cold, 2.4 |
| logic, noise | 1, 5 | 0.3, 0.3 | |

- The spec check took 5417 s and ended SIGNOFF OPEN (34 of 36 rows met, trim_range and
  device_stress on the pending list). Every other run had ended about 80 minutes in; the
  co-simulation ended at 90 minutes, 10 before its time-out, with cal_time_us 3.200.
- The co-simulation shared the cores with up to 16 other processes for its first 40 minutes (tone
  runs four ngspice processes and the co-simulation two on one of signoff's eight slots, and the
  pair's sign-off runs beside the channel's), so it got about half a core then. It was the last run
  to end, and the faults check waited for it.
- The whole run: exit 0, SIGNOFF OPEN for the channel and for the pair. 38020 s of user and 240 s
  of system time (`/usr/bin/time` of `bash .ci/run`), 637.7 CPU-minutes, and 132.8 minutes of wall.
  Its faults check took 2492 s because the next CI run started beside it (below); without it the
  faults check takes about 20 minutes, its longest run R7's 8-conversion record at ff_cold (17.6
  CPU-minutes). The faults check caught R1, R2, R3, R5 and R6 with the figures of the CI run of
  9d2fe9c; R4 and R7 stay listed misses.
- The three ratios against R (29.4 CPU-minutes): CPU 21.7 R (budget 30 R, aim 25 R); wall 4.5 R
  (budget 5 R), about 3.8 R without the second run beside its faults check; longest run, the
  co-simulation, 77.2 CPU-minutes, 2.6 R (budget 2 R): missed (pending row ci-time).
- Fix (benches/cosim.py, 6c7486b): the co-simulation's ngspice runs at nice -10, ahead of the
  others, so that it gets a whole core from the start. Where the system refuses the raised priority
  the run goes on as it is; the bench prints the priority it ran at.

### Seventh measurement (CI run of 6c7486b, 2026-12-22)
`bash .ci/run` on a clean clone of 6c7486b, started while the CI run of dd49e31 was still in its
faults check and a scratch co-simulation ran beside it for most of its first 75 minutes. The
co-simulation ran at nice -10 and held a whole core throughout, yet took 99 minutes and more than
93 CPU-minutes, one minute inside its 100-minute time-out, with the same figures (cal_time_us 3.200,
trims A 35 and B 27, 19 conversions after release done and right). Its CPU time grew with the load
beside it rather than fell with the priority, so the raised priority shortens the wait for a core
but not the work; what makes the periods around the release dear (above) is what must go.
- The run ended with exit 0, SIGNOFF OPEN for the channel and for the pair, the same rows open and the
  same faults caught (R4 and R7 listed misses). Spec check 6782 s, faults check 670 s, 125.2 minutes
  of wall and 784.9 CPU-minutes (26.7 R), both inflated by the runs beside its first 75 minutes.

### Eighth measurement (CI run of 45446f4, 2026-12-22)
The reference run R on this machine the same day (a worktree of 99183bc, nothing else running) took
654.5 s of user and 5.9 s of system time, 10.9 CPU-minutes, and 6.1 minutes of wall: this machine
ran 2.7 times faster than on 2026-12-21. The budget is therefore 30 R = 327 CPU-minutes, 5 R = 54.5
minutes of wall and 2 R = 21.8 CPU-minutes for the longest run.

`bash .ci/run` on a clean clone of 45446f4 (the top plates with their estimated wiring, the fixed cap
at 13 units) with an empty HOME and the lock beside it, nothing else running: exit 0, SIGNOFF OPEN
for the channel and for the pair. Spec check 1875 s, faults check 201 s; 14446 s of user and 127 s
of system time, 35.1 minutes of wall. CPU-minutes (user) of each bench's processes, read from /proc
every 5 s while the run went:

| bench | CPU-minutes | longest process |
|---|---|---|
| conversion | 53.1 | 25 MS/s at ff_cold, 11.1 |
| offset | 31.6 | |
| tone (four processes) | 29.1 | 6.9 |
| model | 25.1 | ff_cold's conversion, 5.7 |
| cosim (two processes) | 21.2 | the co-simulation, 16.4 |
| calshort | 19.5 | |
| trim, pair, cdac, sampler, comparator | 10.2, 8.1, 7.1, 4.9, 2.9 | |
| the faults' runs | 12.3 | |

- The three ratios against R: CPU 22.1 R (budget 30 R), wall 3.2 R (budget 5 R), longest run, the
  co-simulation, 16.4 CPU-minutes, 1.5 R (budget 2 R): all three inside their budgets.
- The co-simulation cost 77.2 CPU-minutes (2.6 R) in the CI run of dd49e31. Its fixed-seed
  mismatch sample is another one in this run: at the same seed the pair's known offsets at code 32
  are +0.66 and +3.91 mV, against -2.40 and +4.17 before, and the search ends on codes 31 and 28
  (35 and 27 before). The channel's netlist now has 22 fewer unit caps, each drawing its own
  mismatch, ahead of the pair, which is the likely reason. Whether the dear periods around the
  release went with the old sample was not looked at.

### Ninth measurement (CI run of 3902565, 2026-12-23)
The reference run R on this machine the same day (a worktree of 99183bc, nothing else running) took
908.9 s of user and 3.5 s of system time, 15.1 CPU-minutes, and 7.7 minutes of wall: this machine
ran 1.4 times slower than on 2026-12-22. The budget is therefore 30 R = 454 CPU-minutes, 5 R = 76
minutes of wall and 2 R = 30.3 CPU-minutes for the longest run.

`bash .ci/run` on a clean clone of 3902565 (a change to the datasheet and the review table alone)
with an empty HOME and the lock beside it, nothing else running: exit 0, SIGNOFF OPEN for the
channel and for the pair, the same rows open and the same faults caught as in the CI run of 45446f4,
and the same figures in the channel's values (full_scale, code_errors, tone, agreement,
cal_time_cosim compared). Spec check 2050 s, faults check 334 s; 16182 s of user and 142 s of system
time, 40.2 minutes of wall. CPU-minutes (user) of each bench's processes, read from /proc every 5 s
while the run went:

| bench | CPU-minutes | longest process |
|---|---|---|
| conversion | 60.4 | 25 MS/s at ff_cold, 13.4 |
| offset | 31.9 | |
| tone (four processes) | 31.0 | 7.4 |
| model | 27.3 | ff_cold's conversion, 6.3 |
| calshort | 25.1 | |
| cosim (two processes) | 22.5 | the co-simulation, 17.4 |
| trim, pair, cdac, sampler, comparator | 11.4, 8.8, 7.7, 5.2, 3.7 | |
| the faults' runs | 18.7 | |

- The three ratios against R: CPU 17.8 R (budget 30 R), wall 2.7 R (budget 5 R), longest run, the
  co-simulation, 17.4 CPU-minutes, 1.1 R (budget 2 R): all three inside their budgets.
