# Review table

Each finding of the design review of the architecture (R1 to R8), of the review of the first landed
chain (L1 to L8), each case of the second review of the plan, and the serious finds of our own, with
the test or run that covers it and its last result. "Last result" names the run;
"not run" means what it says.

## Design review of the architecture

| ID | finding | covered by | last result |
|---|---|---|---|
| R1 | trim search truncated, residual up to a full step | `offset` bench: the rounding search with the `cal` half-step unit; row `residual_offset` (10 samples, all five corners); fault `r1_no_half_step` | met: worst 0.79 mV (ff_hot), CI run of 5d6ba46; with the half-step unit removed (the fault's patch, offset/ff_hot by hand) 5 of 10 samples exceed 1.2 mV (worst 1.51 mV); the fault passed (caught) in the CI run |
| R2 | plain `short` switch does not conduct at ss_cold | `dunsar_bootsw` as `short`; `calshort` bench, own row `plate_difference` (max 50 uV, every corner) | first fire fixed (3 to 5 uV at every corner); row met at tt 33.7, ss_cold 24.8, ss_hot 29.7, ff_cold 44.8 uV, missed at ff_hot 55.2 uV (later fires: the other comparator's reset), pending; CI run of 5d6ba46 |
| R3 | one large MIM per CDAC half bends the ratios at the cap corners | `dunsar_cdac` built of unit half-cap instances; `conversion` bench, own row `code_errors` (every corner) | met: 0 codes wrong at tt, ss_cold, ss_hot, ff_hot (20 and 25 MS/s) and ff_cold (25 MS/s) and ff_cold (20 MS/s, 12.29 ns); CI run of 5d6ba46 |
| R4 | `rdy = a_p or a_n` fires with both outputs high on small inputs | one-hot comparator outputs (NOR latch behind the StrongARM) and one-rail bit cells; `comparator` bench, own row `both_high` (every corner) | met: 0 ns at every corner; the lower output never above 0.33 V (ss_hot), CI run of 5d6ba46 |
| R5 | NMOS drivers to vref end near threshold at ss_cold | `nfet_01v8_lvt` drivers to vref; `conversion` at ss_cold and ss_hot, row `code_errors` | met: 0 codes wrong at ss_cold and ss_hot, at 20 and 25 MS/s, CI run of 5d6ba46 |
| R6 | timing budget missed the 25 MS/s stretch | step-dependent fire delay in `dunsar_sar`; rows `conversion_time`, `conversion_time_25` | met: 22.97 ns at ss_cold, 22.85 ns at ss_hot (20 MS/s); at 25 MS/s 22.98 ns worst (ss_cold) against the 27.5 ns stretch, CI run of 5d6ba46 |
| R7 | output register races the SAR clear on the rising clk | clear delayed after the rising clk in `dunsar_sar`; own row `conversions_done` (32 of 32, every corner) | met: 32 of 32 done at tt, ss_cold, ss_hot, ff_hot (20 and 25 MS/s) and ff_cold (25 MS/s) and ff_cold (20 MS/s, 12.29 ns); CI run of 5d6ba46 |
| R8 | trim reach at the smallest-step corner covers only 3 sigma | input-pair area for sigma <= 6 mV; rows `offset_before`, `trim_range`, `trim_step` | untrimmed rms 4.8 to 4.9 mV over 20 comparators (offset/tt and ss_cold, signoff sim, comparator design notes); trim_step met (1.55 mV worst, ff_hot); trim_range 25.9 mV at ss_cold (5.4 sigma) and missed at every corner (pending); no sample pinned at a code end: residual_offset met, CI run of 5d6ba46 |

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
| L1 | the trim drifts with temperature after start-up | `offset` bench: after the search at the corner's temperature, the residual of the same sample at the other end of -40 to 100 C, own figure `drift_mv` (row `offset_drift`, printed, no limit); recalibration request `recal` in the calibration logic (next issue) | LAST_L1 |
| L2 | calibration and conversion see different plate common modes | `offset` searches at the plates' common mode in calibration and gives the worst residual over the common modes of conversion (bench parameters VCM_CAL, VCM_CONV, chosen from what `calshort` and `conversion` print as cm_fire_min_v / cm_fire_max_v) | LAST_L2 |
| L3 | the majority vote is never exercised | odd vote counts (A 15, B 11; A 25, B 19 on the last two bits), each comparator's noise from the `noise` bench's .noise estimate applied as a seeded random input a decision in `offset`; `noise` bench prints `noise_uv` | LAST_L3 |
| L4 | the conversion check passes codes 1 LSB off, and clipping | `conversion`: a code is wrong more than 0.75 LSB from the fitted line; own rows `code_errors` (tightened) and `full_scale` (at least 1.2 Vpp) | LAST_L4 |
| L5 | kickback on floating plates is seen only in conversion | L4's check on the extracted pair at every corner | LAST_L5 |
| L6 | the pair's ready gates drive nothing | `dunsar_sar`: step latches set by the pair's `rdy_a`/`rdy_b` start each fire delay; the bit cells keep their one-rail capture; rows `conversion_time`, `code_errors` at every corner | LAST_L6 |
| L7 | one source per block | `cells/gen/` removed with the header that forbade editing the schematics; the committed schematics are the sources (their netlists were compared byte for byte before and after) | done |
| L8 | every conversion record simulated twice | no `.meas` dot lines; `conversion` is a command that fails a run whose log holds other than one transient; own rows that need every corner on the 25 MS/s runs; CPU-minutes a bench in the design notes | LAST_L8 |

## Finds of our own

| ID | finding | covered by | last result |
|---|---|---|---|
| F1 | the 25 MS/s rows ran at 20 MS/s: the `conversion` deck's own `.param tperiod=50n` stood after the one signoff writes for `at = {tperiod = "40n"}`, and ngspice takes the last definition; the README's 25 MS/s figures of the CI run of 5d6ba46 were 20 MS/s figures | `conversion` is a command bench that puts the period first from SIGNOFF_TPERIOD (50 ns otherwise) and prints it; the deck has no period of its own | LAST_F1 |
