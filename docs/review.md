# Review table

Each finding of the design review of the architecture (R1 to R8), of the review of the first landed
chain (L1 to L8), each case of the second review of the plan, and the serious finds of our own, with
the test or run that covers it and its last result. "Last result" names the run;
"not run" means what it says.

## Design review of the architecture

| ID | finding | covered by | last result |
|---|---|---|---|
| R1 | trim search truncated, residual up to a full step | `offset` bench: the rounding search with the `cal` half-step unit; row `residual_offset` (10 samples, all five corners); fault `r1_no_half_step` (schematic and drawn pair) | residual_offset on the drawn pair: 0.66 tt, 0.36 ss_cold, 0.69 ss_hot, 1.29 ff_cold (missed, L2), 1.15 ff_hot mV (CI run of 3115441); the fault was not judged, since the row fails without it; with it the residual stayed within 0.75 mV (tt) and 0.80 mV (ss_cold): the drawn pair's step (0.6 to 1.1 mV) bounds a truncating search too. Pending |
| R2 | plain `short` switch does not conduct at ss_cold | `dunsar_bootsw` as `short`; `calshort` bench, own row `plate_difference` (max 50 uV, every corner) | the short settles the plates to 0.1 uV 3.4 ns after the sampling edge (tt); on schematics the row met after attempt 2 (5.7 to 11.5 uV, signoff sim); on the drawn pair missed at every corner, 98 to 141 uV, from the comparators' own clock edge kicking the plates asymmetrically (CI run of 3115441; design notes), pending |
| R3 | one large MIM per CDAC half bends the ratios at the cap corners | `dunsar_cdac` built of unit half-cap instances; `conversion` bench, own row `code_errors` (every corner, 25 MS/s, 0.75 LSB since L4); `cdac` bench, own row `cdac_dnl` | met: 0 codes wrong at every corner; cdac_dnl 0.041 tt, 0.039 ss_cold, 0.039 ss_hot, 0.043 ff_cold, 0.043 ff_hot LSB (CI run of 3115441). The 25 MS/s figures of the CI run of 5d6ba46 were 20 MS/s runs (F1) |
| R4 | `rdy = a_p or a_n` fires with both outputs high on small inputs | one-hot comparator outputs (NOR latch behind the StrongARM) and one-rail bit cells; `comparator` bench on the drawn pair, own row `both_high` (every corner) | met: 0 ns at every corner on the drawn pair (CI run of 3115441) |
| R5 | NMOS drivers to vref end near threshold at ss_cold | `nfet_01v8_lvt` drivers to vref; `conversion` at ss_cold and ss_hot, row `code_errors` | met: 0 codes wrong at ss_cold and ss_hot, at 20 and 25 MS/s (CI run of 3115441); the cdac bench sees the MSB step settle with about 0.5 ns at ss_cold (design notes), absorbed by the redundancy |
| R6 | timing budget missed the 25 MS/s stretch | step-dependent fire delay in `dunsar_sar`; rows `conversion_time`, `conversion_time_25` | on the drawn pair: 26.72 ns ss_cold, 26.20 ns ss_hot at 20 MS/s (limit 37.5); at 25 MS/s 26.90 ns ss_cold against the 27.5 ns stretch (CI run of 3115441). The 22.98 ns "at 25 MS/s" of the CI run of 5d6ba46 was a 20 MS/s run on schematics (F1) |
| R7 | output register races the SAR clear on the rising clk | clear delayed after the rising clk in `dunsar_sar`; own row `conversions_done` (32 of 32, every corner, 25 MS/s) | met: 32 of 32 at every corner (CI run of 3115441) |
| R8 | trim reach at the smallest-step corner covers only 3 sigma | input-pair area for sigma <= 6 mV; rows `offset_before`, `trim_range`, `trim_step` | on the drawn pair the integration nodes carry about 22 fF of wiring: trim_step 0.60 (ss_cold) to 1.10 mV (ff_hot), trim_range 18.2 (ss_cold) to 33.8 mV, missed at every corner (pending); offset_before worst 12.1 to 12.6 mV; no sample pinned at a code end (CI run of 3115441) |

## Second review of the plan (issue "Cases from a second review of the plan")

| case | what it says | where it stands | covered by |
|---|---|---|---|
| 1 | wrong or unfinished conversions at the corners pass every row | held for the plan; fixed in the `conversion` bench | `conversion` prints `t_conv_ns` and `power_mw` only when all 32 conversions are done and no code is wrong; own rows `conversions_done` and `code_errors` at every corner; the `model` bench (not built) must run the same 20 MS/s transistor check at its corner before printing SNDR (its pending row says so) |
| 2 | co-simulation row passes when calibration trims the wrong way | held for the plan; polarity stated now, the co-simulation is not built | polarity in the architecture notes below and in `dunsar_comp`; the `cosim` bench (not built) must give A and B different known offsets and print `cal_time_us` only if both residuals, measured with `cal` low, are within +-1.2 mV (its pending row says so) |

### Trim and vote polarity (case 2)
A higher trim code puts more trim capacitance on the integration node of the `inp` side, which slows
that side: the comparator's trip point Vos (the differential input at which outp starts to win) rises
with the code. With the inputs shorted, a decision with outp = 1 says Vos < 0: the code is too low, so
the trial bit is kept; outp = 0 clears it; a tie keeps the bit. `cal` = 1 adds one trim unit on the
`inn` side, lowering Vos by half a step, so the search ends with |Vos| within half a step (rounding).
In a conversion's raw decisions, d = 1 is outp = 1 (topp was higher).

## Review of the first landed chain (L1 to L8)

| ID | finding | covered by | last result |
|---|---|---|---|
| L1 | the trim drifts with temperature after start-up | `offset` bench: after the search at the corner's temperature, the residual of the same sample at the other end of -40 to 100 C, own figure `drift_mv` (row `offset_drift`, printed, no limit); recalibration request `recal` in the calibration logic (next issue) | measured: drift_mv worst tt 1.56, ss_cold 4.16, ss_hot 3.03, ff_cold 3.30, ff_hot 1.80 mV (CI run of 3115441, 10 samples, drawn pair): up to 3.5 times the 1.2 mV limit after a change of temperature, so a recalibration is needed (datasheet rule, next issue); the `recal` request of the calibration logic is not built yet (pending) |
| L2 | calibration and conversion see different plate common modes | `offset` searches at the plates' common mode in calibration and gives the worst residual over the common modes of conversion (bench parameters VCM_CAL, VCM_CONV, chosen from what `calshort` and `conversion` print as cm_fire_min_v / cm_fire_max_v) | residual_offset with the per-corner common modes (CI run of 3115441, drawn pair): tt 0.66, ss_cold 0.36, ss_hot 0.69, ff_cold 1.29, ff_hot 1.15 mV; missed at ff_cold (pending). The short lowers the plates in calibration about 20 mV below conversion at ff (0.861 against about 0.88 V at ff_cold), and the trip point moves about 0.04 mV a mV of common mode: the difference is to be mended at its source (next attempt) |
| L3 | the majority vote is never exercised | odd vote counts (A 15, B 11; A 25, B 19 on the last two bits), each comparator's noise from the `noise` bench's .noise estimate applied as a seeded random input a decision in `offset`; `noise` bench prints `noise_uv` | votes odd (A 15 / 25, B 11 / 19), each decision with the .noise estimate of its corner and sample (219 to 306 uV rms): residuals as L2 (CI run of 3115441); noise bench: 259 tt, 219 ss_cold, 290 ss_hot, 231 ff_cold, 304 ff_hot uV rms, an estimate |
| L4 | the conversion check passes codes 1 LSB off, and clipping | `conversion`: a code is wrong more than 0.75 LSB from the fitted line; own rows `code_errors` (tightened) and `full_scale` (at least 1.2 Vpp) | 0 codes beyond 0.75 LSB at every corner at 25 MS/s (worst 0.71 LSB, ss_cold) and at 20 MS/s; full scale 1.217 (ff_hot) to 1.239 Vpp (ss_cold): met (CI run of 3115441) |
| L5 | kickback on floating plates is seen only in conversion | L4's check on the extracted pair at every corner | met on the drawn pair: the same check at every corner, 0 wrong codes (CI run of 3115441) |
| L6 | the pair's ready gates drive nothing | `dunsar_sar`: step latches set by the pair's `rdy_a`/`rdy_b` start each fire delay; the bit cells keep their one-rail capture; rows `conversion_time`, `code_errors` at every corner | conversion_time on the drawn pair 26.72 ns ss_cold, 26.20 ns ss_hot (20 MS/s); 26.90 ns ss_cold at 25 MS/s; code_errors 0 at every corner (CI run of 3115441) |
| L7 | one source per block | `cells/gen/` removed with the header that forbade editing the schematics; the committed schematics are the sources (their netlists were compared byte for byte before and after) | done |
| L8 | every conversion record simulated twice | no `.meas` dot lines; `conversion` is a command that fails a run whose log holds other than one transient; own rows that need every corner on the 25 MS/s runs; CPU-minutes a bench in the design notes | one "Initial Transient Solution" in every conversion log (the bench fails otherwise); the whole `.ci/run` on a clean clone of 3115441 took 110.5 minutes with the drawn pair (two or three cores busy with other runs for its first 50 minutes), against the 60-minute budget: missed; CPU-minutes a bench in the design notes |

## Finds of our own

| ID | finding | covered by | last result |
|---|---|---|---|
| F1 | the 25 MS/s rows ran at 20 MS/s: the `conversion` deck's own `.param tperiod=50n` stood after the one signoff writes for `at = {tperiod = "40n"}`, and ngspice takes the last definition; the README's 25 MS/s figures of the CI run of 5d6ba46 were 20 MS/s figures | `conversion` is a command bench that puts the period first from SIGNOFF_TPERIOD (50 ns otherwise) and prints it; the deck has no period of its own | the CI run of 3115441 ran the 25 MS/s rows at 40 ns (the run folders' conversion.sp); its 25 MS/s times on the drawn pair: 19.09 tt, 26.90 ss_cold, 26.12 ss_hot, 15.65 ff_hot ns |
