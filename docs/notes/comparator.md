# Design notes: dunsar_comp, dunsar_comppair and their benches

Each entry: symptom, cause, fix. Runs are `signoff sim signoff/dunsar.toml BENCH --corner C` on the
schematic netlist (build/cells/dunsar_comp.spice), nominal devices unless a sample count is given.

Trim polarity (stated in the schematic too): code c puts c units on xp (the inp-side integration node)
and 63 - c on xn. A higher code slows xp and RAISES the trip point Vos; cal = 1 adds one unit on xn and
lowers Vos by half a step. Checked by simulation: at tt, nominal, Vos(0) = -43.0 mV, Vos(31) = -0.68 mV,
Vos(32) = +0.68 mV, Vos(63) = +43.0 mV (first cut with binary drivers, below).

## 1. Trim not binary: negative step at the MSB (trim, tt)
Symptom: Vos(32) - Vos(31) = -1.80 mV, Vos(16) - Vos(15) = +0.66 mV, other steps 1.38 mV.
Cause: every trim line had a minimum inverter as its driver. The units couple the falling integration
node into their line; the bit-5 line carries 32 units on the same driver as the bit-0 line carries one,
so it bounces more and its units weigh less than 32.
Fix: one unit-sized inverter per unit on each line (mult = 2^i on both inverters of bit i), so every line
bounces alike. Result: every step 1.35 to 1.39 mV at tt, monotonic.

## 2. Clock to ready 1.2 ns at tt (comparator, tt)
Symptom: t_ready_100uv_ns = 1.20 at tt (budget 1.2 ns at ss_cold), first cut: input pair 4/0.3, tail 4,
latch NMOS 2, fixed MOS cap 4/0.5 per integration node.
Cause: the trim unit is the smallest varactor (0.42/0.15, about 0.45 fF switched), so a 1.4 mV step needs
about 40 fF on each integration node; the small input pair integrated it in 0.42 ns, and the latch nodes
then discharge into the same nodes (0.64 ns more).
Fix: input pair 8/0.18, tail 8, latch NMOS 3, reset PMOS 1.5: tt 0.66 ns, ss_cold 0.92 ns at 0.1 mV. The
lower overdrive of the wider pair also lowered the step (ff_hot 1.30, ss_cold 0.72 mV), so the fixed cap
was cut to 4/0.3 (ff_hot 1.45, ss_cold 0.80 mV).

## 3. Trim step above 1.6 mV at ff_hot (trim, all corners) - missed limit, attempts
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

## 4. Untrimmed offset sigma about 6 mV (offset, tt, 10 samples, 20 comparators)
Symptom: with the 8/0.18 pair, the rms of the 20 untrimmed offsets (mean of Vos(31), Vos(32)) was 6.0 mV:
at the R8 limit, and the smallest-step corner (ss_cold, reach about 24 mV) covers only 4 sigma.
Fix: input pair 10/0.2 (2 um2, W/L 50 keeps the current and the overdrive): rms 4.9 mV at tt and 4.8 mV
at ss_cold over the same draws. Input capacitance (AC at 100 MHz, tt): 8.3 fF in reset, 18.5 fF once the
latch has decided (pair in triode): under the 20 fF budget, but close to it.

## 5. trim_range below 50 mV at every corner but ff_hot (trim) - missed limit, attempts
The architecture expects this: 63 steps of at most 1.6 mV reach +-50 mV only while the step stays within
1.587 to 1.6 mV, and a capacitive trim's step moves with the overdrive over the corners. The step row
comes first.
- Attempt 1 (first cut): tt 43.0 mV (step 1.39).
- Attempt 2 (8/0.18 pair, fixed cap 4/0.3): ss_cold 25.0, ff_hot 44.8 mV.
- Attempt 3 (10/0.2 pair): tt 36.1, ss_cold 23.9, ss_hot 33.8, ff_cold 37.3, ff_hot 44.0 mV.
- Attempt 4 (fixed cap 3.2/0.2): tt 39.3, ss_cold 25.9, ss_hot 36.6, ff_cold 40.7, ff_hot 48.0 mV.
  Open at every corner; ss_cold's reach of 25.9 mV is 5.4 sigma of the 4.8 mV untrimmed offset seen there.

## Bench notes
- comparator bench, first version: trim code 31 and cal = 0 leave a built-in offset of half a step
  (0.68 mV at tt), so the "10 uV" input was really 0.69 mV. Fix: code 32 with cal = 1 puts 32 units on
  each node (nominal offset zero).
- offset and trim benches: a transient step cap of 5 ps cost 0.29 s per decision; 20 ps gives 0.12 s.
  The trim bench bisects each code inside a 10 mV window around the previous code's Vos (10 steps,
  9.8 uV) and fails if the result sits at a window edge: 1 minute per corner.

## Results of the design as it stands (schematic, `signoff sim`, no layout)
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
