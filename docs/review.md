# Review table

Each finding of the design review of the architecture (R1 to R8), of the review of the first landed
chain (L1 to L8), each case of the second review of the plan, and the serious finds of our own, with
the test or run that covers it and its last result. "Last result" names the run;
"not run" means what it says.

## Design review of the architecture

| ID | finding | covered by | last result |
|---|---|---|---|
| R1 | trim search truncated, residual up to a full step | `offset` bench: the rounding search with the `cal` half-step unit; row `residual_offset` (10 samples, all five corners); fault `r1_no_half_step` (schematic and drawn pair) | met: residual_offset on the drawn pair 0.715 tt, 0.570 ss_cold, 0.793 ss_hot, 1.027 ff_cold, 0.906 ff_hot mV; the fault `r1_no_half_step` is caught by residual_offset (1.410 mV at ss_hot sample 2 with it) (CI runs of 88bd783 and 370c8a7). A truncating search leaves at most one step (0.57 to 1.04 mV on the drawn pair), so the row catches the fault with little to spare (design notes) |
| R2 | plain `short` switch does not conduct at ss_cold | `dunsar_bootsw` as `short`; `calshort` bench, own row `plate_difference` (max 50 uV, every corner); fault `r2_plain_short` (the short as a plain nfet_01v8) | met: plate_difference on the drawn pair 6.1 tt, 14.7 ss_cold, 8.7 ss_hot, 17.7 ff_cold, 7.8 ff_hot uV (CI run of 88bd783), after the plate buses were laid between vss buses and the clock kept off the input pair (98 to 141 uV before, CI run of 3115441; design notes). With the fault: plate_difference 212858 uV at ss_cold, 3 corners of 5 beyond 50 uV: caught (CI run of 370c8a7) |
| R3 | one large MIM per CDAC half bends the ratios at the cap corners | `dunsar_cdac` built of unit half-cap instances; `conversion` bench, own row `code_errors` (every corner, 25 MS/s, 0.75 LSB since L4); `cdac` bench, own row `cdac_dnl`; fault `r3_one_mim_per_half` (one square MIM per half, sized for tt) on `cdac_dnl` | met: 0 codes wrong at every corner; cdac_dnl 0.041 tt, 0.039 ss_cold, 0.039 ss_hot, 0.043 ff_cold, 0.043 ff_hot LSB (CI run of 88bd783). The 25 MS/s figures of the CI run of 5d6ba46 were 20 MS/s runs (F1). With the fault: cdac_dnl up to 0.913 LSB (ff_cold), 40 of 50 samples beyond 0.5 LSB: caught (CI run of 370c8a7) |
| R4 | `rdy = a_p or a_n` fires with both outputs high on small inputs | one-hot comparator outputs (NOR latch behind the StrongARM) and one-rail bit cells; `comparator` bench on the drawn pair, own row `both_high` (every corner); fault `r4_no_sr_stage` (the SR stage no longer cross-couples, schematic and drawn pair) | met: 0 ns at every corner on the drawn pair at each comparator's own trip point +-10 uV (CI run of 370c8a7); the earlier 0 ns (CI run of 88bd783, and the twelve crossed corners) were at the pair's layout offset, 1.3 to 1.8 mV, not at 10 uV (F2) (design notes). With the fault both_high still reads 0 ns at every corner, also at each comparator's own trip point +-10 uV since F2: not caught, a listed miss (pending; CI run of 370c8a7) |
| R5 | NMOS drivers to vref end near threshold at ss_cold | `nfet_01v8_lvt` drivers to vref; `conversion` at ss_cold and ss_hot, row `code_errors`; fault `r5_plain_vref_drivers` (plain nfet_01v8 drivers) on `code_errors` | met: 0 codes wrong at ss_cold and ss_hot, at 20 and 25 MS/s (CI run of 88bd783); the cdac bench sees the MSB step settle with about 0.5 ns at ss_cold (design notes), absorbed by the redundancy. With the fault: 24 codes wrong at ss_cold at 25 MS/s (2 corners of 5 fail): caught (CI run of 370c8a7) |
| R6 | timing budget missed the 25 MS/s stretch | step-dependent fire delay in `dunsar_sar`; rows `conversion_time`, `conversion_time_25`; fault `r6_fixed_fire_delay` (four delay units after every decision) on `conversions_done` (a stretch row gates nothing, so no fault can fail `conversion_time_25`) | on the drawn pair: 25.17 ns ss_cold, 25.20 ns ss_hot at 20 MS/s (limit 37.5); at 25 MS/s 25.17 ns ss_cold against the 27.5 ns stretch (CI run of 88bd783). The 22.98 ns "at 25 MS/s" of the CI run of 5d6ba46 was a 20 MS/s run on schematics (F1). With the fault: 0 of 32 conversions done at ss_cold at 25 MS/s (2 corners of 5 fail): caught (CI run of 370c8a7); 29.19 ns at 20 MS/s (signoff sim on a patched copy, 2026-12-20) |
| R7 | output register races the SAR clear on the rising clk | clear delayed after the rising clk in `dunsar_sar`; own row `conversions_done` (32 of 32, every corner, 25 MS/s); fault `r7_clear_undelayed` (the clear's two delay units removed) | met: 32 of 32 at every corner (CI run of 88bd783). With the fault: still 32 of 32 done at every corner at 25 MS/s: not caught, a listed miss (pending; CI run of 370c8a7); the register captures 0.67 ns before the undelayed clear reaches the bit cells at ff_cold |
| R8 | trim reach at the smallest-step corner covers only 3 sigma | input-pair area for sigma <= 6 mV; rows `offset_before`, `trim_range`, `trim_step` | on the drawn pair the integration nodes carry about 22 fF of wiring: trim_step 0.57 (ss_cold) to 1.04 mV (ff_hot), trim_range 16.8 (ss_cold) to 32.1 mV, missed at every corner (pending); offset_before worst 13.5 to 14.0 mV, inside the reach at every corner (CI run of 88bd783) |

## Second review of the plan (issue "Cases from a second review of the plan")

| case | what it says | where it stands | covered by |
|---|---|---|---|
| 1 | wrong or unfinished conversions at the corners pass every row | fixed in the `conversion` bench and the `model` bench | `conversion` prints `t_conv_ns` and `power_mw` only when all 32 conversions are done and no code is wrong; own rows `conversions_done` and `code_errors` at every corner; the `model` bench runs a 16-conversion 20 MS/s transistor record at its corner first and prints no SNDR unless all 16 are done and none is wrong (CI run of 370c8a7: 16 of 16, 0 wrong, at every corner; sndr 49.00 to 49.27 dB) |
| 2 | co-simulation row passes when calibration trims the wrong way | fixed in the `cosim` bench | one fixed-seed mismatch sample (seed 7); two runs of the same netlist with the trims at 31 and 32 and cal low give the known offsets, which must differ by more than 2.5 mV (A -7.275, B +4.406 mV); the co-simulation prints `cal_time_us` only if both residuals, read from each comparator's own decisions against the plate residue with cal low, lie within 1.2 mV as a whole bracket, and the 36 conversions after release are done and right: A code 41, residual +0.057 mV; B code 26, -0.017 mV; cal_time_us 1.500 (CI run of 370c8a7). A one-off run of the known-offset deck at codes 41 and 26 gave the same trip points within 0.1 mV (design notes, co-simulation) |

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
| L1 | the trim drifts with temperature after start-up | `offset` bench: after the search at the corner's temperature, the residual of the same sample at the other end of -40 to 100 C, own figure `drift_mv` (row `offset_drift`, printed, no limit); recalibration request `recal` in `dunsar_digital`; the logic bench runs recal after a modelled drift and in the middle of a search | measured: drift_mv worst tt 2.48, ss_cold 6.63, ss_hot 4.15, ff_cold 4.15, ff_hot 2.72 mV (CI run of 88bd783, 10 samples, drawn pair): up to 5.5 times the 1.2 mV limit after a change of temperature, so a recalibration is needed: the datasheet states the rule (recal after 3 C of change at worst); `recal` is built and exercised by the logic bench (logic_failures 0, CI run of 370c8a7) |
| L2 | calibration and conversion see different plate common modes | `offset` searches at the plates' common mode in calibration and gives the worst residual over the common modes of conversion (bench parameters VCM_CAL, VCM_CONV, chosen from what `calshort` and `conversion` print as cm_fire_min_v / cm_fire_max_v) | met: residual_offset with the per-corner common modes, measured on the drawn pair (calshort's lowest in cal, conversion's range at 20 and 25 MS/s): tt 0.715, ss_cold 0.570, ss_hot 0.793, ff_cold 1.027, ff_hot 0.906 mV (CI run of 88bd783). The short's bootstrap lowers the plates in calibration 14 to 20 mV below conversion at ff, 1 to 9 mV at ss and tt; it costs up to about 0.6 mV of the margin; not mended at its source (design notes, residual_offset on the drawn pair) |
| L3 | the majority vote is never exercised | odd vote counts (A 15, B 11; A 25, B 19 on the last two bits), each comparator's noise from the `noise` bench's .noise estimate applied as a seeded random input a decision in `offset`; `noise` bench prints `noise_uv` | votes odd (A 15 / 25, B 11 / 19), each decision with the .noise estimate of its corner and sample (219 to 306 uV rms): residuals as L2 (CI run of 88bd783); noise bench: 259 tt, 219 ss_cold, 290 ss_hot, 231 ff_cold, 304 ff_hot uV rms, an estimate |
| L4 | the conversion check passes codes 1 LSB off, and clipping | `conversion`: a code is wrong more than 0.75 LSB from the fitted line; own rows `code_errors` (tightened) and `full_scale` (at least 1.2 Vpp) | 0 codes beyond 0.75 LSB at every corner at 25 MS/s (worst 0.57 LSB, tt and ss_hot) and at 20 MS/s; full scale 1.212 (ff_hot) to 1.235 Vpp (ss_cold): met (CI run of 88bd783) |
| L5 | kickback on floating plates is seen only in conversion | L4's check on the extracted pair at every corner | met on the drawn pair: the same check at every corner, 0 wrong codes (CI run of 88bd783) |
| L6 | the pair's ready gates drive nothing | `dunsar_sar`: step latches set by the pair's `rdy_a`/`rdy_b` start each fire delay; the bit cells keep their one-rail capture; rows `conversion_time`, `code_errors` at every corner | conversion_time on the drawn pair 25.17 ns ss_cold, 25.20 ns ss_hot (20 MS/s); 25.17 ns ss_cold at 25 MS/s; code_errors 0 at every corner (CI run of 88bd783) |
| L7 | one source per block | `cells/gen/` removed with the header that forbade editing the schematics; the committed schematics are the sources (their netlists were compared byte for byte before and after) | done |
| L8 | every conversion record simulated twice | no `.meas` dot lines; `conversion` is a command that fails a run whose log holds other than one transient; own rows that need every corner on the 25 MS/s runs; CPU-minutes a bench in the design notes | met: one "Initial Transient Solution" in every conversion log (the bench fails otherwise); the whole `.ci/run` on a clean clone of 88bd783 took 17.1 minutes and 125 CPU-minutes on 8 cores, against the 60-minute budget (110.5 minutes for 3115441 on a slower or busier machine; the same benches ran four to six times faster in this session); CPU-minutes a bench in the design notes; with the model, the logic, the flow, the co-simulation and faults R1 to R7 the CI run of 370c8a7 took 53.5 minutes (the issue's budget for it: 75), about half of it the faults |

## Finds of our own

| ID | finding | covered by | last result |
|---|---|---|---|
| F1 | the 25 MS/s rows ran at 20 MS/s: the `conversion` deck's own `.param tperiod=50n` stood after the one signoff writes for `at = {tperiod = "40n"}`, and ngspice takes the last definition; the README's 25 MS/s figures of the CI run of 5d6ba46 were 20 MS/s figures | `conversion` is a command bench that puts the period first from SIGNOFF_TPERIOD (50 ns otherwise) and prints it; the deck has no period of its own | the CI run of 88bd783 ran the 25 MS/s rows at 40 ns (the run folders' conversion.sp hold `.param tperiod=40n`); its 25 MS/s times on the drawn pair: 18.21 tt, 25.17 ss_cold, 24.84 ss_hot, 13.41 ff_cold, 14.81 ff_hot ns |
| F2 | the comparator and pair benches applied their 10 uV and 0.1 mV at code 32 with cal, taking the offset to be zero; the drawn pair trips at +1.3 to +1.8 mV there, so both_high and pair_ready were measured at 1.3 to 1.8 mV (found while the R4 fault was written) | `comparator` and `pair` first find each comparator's trip point at the corner and measure at trip +-10 uV and trip + 0.1 mV | both_high 0 ns at every corner at the trip point; pair_ready tt 0.906, ss_cold 1.389 (missed, pending), ff_hot 0.722 ns (CI run of 370c8a7); the crossed corners' ready times were measured with the old bench (pending) |
