# Review table

Each finding of the design review of the architecture (R1 to R8), of the review of the first landed
chain (L1 to L8), of the review of the drawn pair, the calibration logic and the model (D1 to D4),
each case of the second review of the plan, and the serious finds of our own, with
the test or run that covers it and its last result. "Last result" names the run;
"not run" means what it says.

## Design review of the architecture

| ID | finding | covered by | last result |
|---|---|---|---|
| R1 | trim search truncated, residual up to a full step | `offset` bench: the rounding search with the half-step units; row `residual_offset` (10 samples, all five corners); own rows `residual_rounding` (residual in local steps) and `rounding_planted` (an input planted 0.75 of a step above a code, trim bench, no noise); fault `r1_no_half_step` (the biasn unit on xn removed, schematic and drawn pair) on `rounding_planted_tt` | met: residual_offset 0.809 tt, 0.504 ss_cold, 0.613 ss_hot, 0.770 ff_cold, 0.529 ff_hot mV; residual_rounding at most 0.719 steps; rounding_planted 0.25 steps at every corner (CI run of dd49e31, the search's last decision counted, F6). With the fault: rounding_planted 0.75 steps at tt, the search ending a code low for A and B: beyond its row (the faults check of the CI run of dd49e31) |
| R2 | plain `short` switch does not conduct at ss_cold | `dunsar_bootsw` as `short`; `calshort` bench with full-scale samples at 20 and 25 MS/s, own rows `plate_difference` (max 50 uV, every corner) and `plate_difference_ss_cold` (the fault's row); fault `r2_plain_short` (the short as a plain nfet_01v8) | met: 9.5 tt, 11.1 ss_cold, 7.2 ss_hot, 15.7 ff_cold, 12.4 ff_hot uV with full-scale samples (CI run of dd49e31), after the tone and the first fire's wait were mended (F3). With the fault: 233139 uV at ss_cold: beyond its row (the faults check of the CI run of dd49e31) |
| R3 | one large MIM per CDAC half bends the ratios at the cap corners | `dunsar_cdac` built of unit half-cap instances; `conversion` bench, own row `code_errors` (every corner, 25 MS/s, 0.75 LSB since L4); `cdac` bench, own row `cdac_dnl`; fault `r3_one_mim_per_half` (one square MIM per half, sized for tt) on its own row `cdac_dnl_ff_hot` (10 samples at ff_hot) | met: 0 codes wrong at every corner at 20 and 25 MS/s; cdac_dnl at most 0.043 LSB (ff) over 10 samples a corner (CI run of dd49e31). With the fault: cdac_dnl 0.858 to 0.913 LSB in the 10 samples at ff_hot (own row cdac_dnl_ff_hot): beyond its row (the faults check of the CI run of dd49e31) |
| R4 | `rdy = a_p or a_n` fires with both outputs high on small inputs | one-hot comparator outputs (NOR latch behind the StrongARM) and one-rail bit cells; `comparator` bench on the drawn pair, own row `both_high` (every corner); fault `r4_no_sr_stage` (the SR stage no longer cross-couples, schematic and drawn pair) on its own row `both_high_ss_cold` | met: 0 ns at every corner on the drawn pair at each comparator's own trip point +-10 uV (CI run of 370c8a7); the earlier 0 ns (CI run of 88bd783, and the twelve crossed corners) were at the pair's layout offset, 1.3 to 1.8 mV, not at 10 uV (F2) (design notes). With the fault both_high still reads 0 ns at every corner, also at each comparator's own trip point +-10 uV since F2: not caught, a listed miss (pending; CI run of 370c8a7); at ss_cold alone, its own row both_high_ss_cold, 0 ns again in the fault's run of the CI run of 9d2fe9c |
| R5 | NMOS drivers to vref end near threshold at ss_cold | `nfet_01v8_lvt` drivers to vref; `conversion` at ss_cold and ss_hot, row `code_errors`; fault `r5_plain_vref_drivers` (plain nfet_01v8 drivers) on `code_errors_ss_cold` (8 conversions at 25 MS/s) | met: 0 codes wrong at every corner at 20 and 25 MS/s, 0 of 8 on the 8-conversion record at ss_cold (CI run of dd49e31). With the fault: 6 of 8 codes wrong at ss_cold: beyond its row (the faults check of the CI run of dd49e31) |
| R6 | timing budget missed the 25 MS/s stretch | step-dependent fire delay in `dunsar_sar`; rows `conversion_time`, `conversion_time_25`; fault `r6_fixed_fire_delay` (four delay units after every decision) on `conversions_done_ss_cold` (8 conversions at 25 MS/s; a stretch row gates nothing) | met: 23.93 ns ss_cold, 23.92 ns ss_hot at 20 MS/s; at 25 MS/s 23.95 ns ss_cold against 27.5 (CI run of dd49e31). With the fault: 4 of 8 conversions done at ss_cold at 25 MS/s: beyond its row (the faults check of the CI run of dd49e31) |
| R7 | output register races the SAR clear on the rising clk | clear delayed after the rising clk in `dunsar_sar`; own rows `conversions_done` (32 of 32, every corner, 25 MS/s) and `conversions_done_ff_cold` (the fault's row, 8 conversions, where the race is closest); fault `r7_clear_undelayed` (the clear's two delay units removed; its patch regenerated, F4) | met: 32 of 32 at every corner (CI run of dd49e31). With the fault: 8 of 8 done and 0 wrong at ff_cold on the 8-conversion record (the faults check of the CI run of dd49e31), as 32 of 32 at every corner before (CI run of 370c8a7): not caught, a listed miss (pending) |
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

## Review of the drawn pair, the calibration logic and the model (D1 to D4)

| ID | finding | covered by | last result |
|---|---|---|---|
| D1 | calibration never finishes at ss_hot, nor at ss_cold at 25 MS/s: nine votes near the trip point with the waits that keep the plates clean take 31 ns at ss_hot; the logic waited for ever on conversions without done | a conversion in cal makes decisions 1 to 5 (A three votes, B two) and done follows decision 5 (`dunsar_sar`); the logic restarts a bit after eight conversions in a row without done; `calshort` finds the trims first with the search itself and runs the channel in cal at 20 and then 25 MS/s in one record; own rows `cal_done` and `cal_done_25` at all five corners; logic bench cases with every conversion cut until 3 us and 10 us; the co-simulation at tt; `make cosim-slow` | calshort with the trims at the search's codes (A 30, B 30 at every corner): 3 of 3 calibration conversions done at every corner at both rates, decision 5 at most 24.46 ns after the sampling edge (ss_hot) against 27.5 ns at 25 MS/s (calshort, five corners, signoff sim, 2026-12-21). Logic bench: every conversion cut until 3 us and 10 us, 0 failures, cal_time 4.216 us at worst (CI run of dd49e31). calshort in CI: 3 of 3 done at both rates at every corner (CI run of dd49e31). Co-simulation at tt: cal_time 3.200 us, trims A 35 and B 27, residuals +0.151 and -0.214 mV with cal low, 19 of 19 done and none wrong after release (CI run of dd49e31). `make cosim-slow` not run (pending) |
| D2 | merged extraction wrote `m=N` without `mult=N`: each merged device carried one finger's mismatch | `mult=N` beside `m=N` (layout/merge_parallel.py); a DC check of the kit's draws; the offset bench on the merged and the unmerged extraction (design notes, merged extraction of the pair) | met: mult=32 m=32 spreads a device's current by 13.8 % against 13.3 % for 32 separate fingers and 101 % for m=32 alone (DC check, ss_cold); on the pair the offset bench's 20 comparators at ss_cold give 5.58 mV rms before trim merged against 4.86 mV unmerged, and Vos(32) - Vos(31) is positive for every comparator (9 of 20 negative before). The same seed draws different samples in the two netlists, so they agree in statistics, not sample by sample (design notes) |
| D3 | regeneration at ss_cold six times slower than at tt; the pair bench's stand-in loads lighter than the channel's | latch NMOS low-Vt, tail 12/0.15, fixed MOS caps removed, pair redrawn; the pair bench loaded with the bit cells, delay unit and NAND2 that the SAR hangs on the pair; own rows `pair_ready` (0.1 mV) and `pair_ready_1uv` (1 uV, held to the 3.74 ns the sequencer leaves a decision at 25 MS/s) | the pair with the channel's loads: 1.136 ns at 0.1 mV at ss_cold (1.413 ns before the change), 1.697 ns at 1 uV (2.407 before) against 3.74 ns; tt 0.767, ff_hot 0.631 ns (`signoff run signoff/comppair.toml`, 2026-12-21: DRC and LVS clean; both rows held open because the loads are schematics until the SAR is drawn, pending) |
| D4 | the half-step bias rounds only where the step is nominal; at a mismatched major carry the search can end a full step from zero | the search's last decision compares the two codes around zero (c + 1 with biasn, c with biasp, ones pooled; a second half-step unit on xp, `biasp`); the logic bench's channel takes trim tables with a carry of 0.5 and 1.5 nominal steps; the offset bench runs the same search and prints the residual in local steps, own row `residual_rounding`; `make offset-50` | logic bench: 229 cases with carries of 0.5 and 1.5 nominal steps, 0 failures, one listed limit of the rule (a search that ends one code high stays there, case 127 A) (CI run of dd49e31). The offset bench's search never took the last decision until F6 was mended; since then residual_rounding at most 0.719 steps over 50 samples, the last decision moving 2 of 100 comparators a code up (CI run of dd49e31); make offset-50 at ff_hot after the mend: residual at most 0.961 mV, rounding at most 0.751 steps, the last decision moving 1 of 100 comparators (signoff sim on 9d2fe9c, 2026-12-21) |

## Finds of our own

| ID | finding | covered by | last result |
|---|---|---|---|
| F1 | the 25 MS/s rows ran at 20 MS/s: the `conversion` deck's own `.param tperiod=50n` stood after the one signoff writes for `at = {tperiod = "40n"}`, and ngspice takes the last definition; the README's 25 MS/s figures of the CI run of 5d6ba46 were 20 MS/s figures | `conversion` is a command bench that puts the period first from SIGNOFF_TPERIOD (50 ns otherwise) and prints it; the deck has no period of its own | the CI run of 88bd783 ran the 25 MS/s rows at 40 ns (the run folders' conversion.sp hold `.param tperiod=40n`); its 25 MS/s times on the drawn pair: 18.21 tt, 25.17 ss_cold, 24.84 ss_hot, 13.41 ff_cold, 14.81 ff_hot ns |
| F2 | the comparator and pair benches applied their 10 uV and 0.1 mV at code 32 with cal, taking the offset to be zero; the drawn pair trips at +1.3 to +1.8 mV there, so both_high and pair_ready were measured at 1.3 to 1.8 mV (found while the R4 fault was written) | `comparator` and `pair` first find each comparator's trip point at the corner and measure at trip +-10 uV and trip + 0.1 mV | both_high 0 ns at every corner at the trip point; pair_ready tt 0.906, ss_cold 1.389 (missed, pending), ff_hot 0.722 ns (CI run of 370c8a7); the crossed corners' ready times were measured with the old bench (pending) |
| F3 | calshort's tone put at most 0.29 V on the three 20 MS/s conversions it measured, so plate_difference never saw a full-scale sample at 20 MS/s; with full-scale samples (the 25 MS/s part of the record) the first fire in cal left 62.9 uV at ss_cold | the tone (M = 17, phase 170 degrees) puts samples within 0.13 V of full scale, of each sign, on the conversions measured at both rates; the first fire in cal waits sixteen delay units instead of twelve (attempt 9 of plate_difference, design notes) | before the fix 62.9 uV at ss_cold (a -0.597 V sample at 25 MS/s); after it 9.5 tt, 11.1 ss_cold, 7.2 ss_hot, 15.7 ff_cold, 12.4 ff_hot uV, every calibration conversion done at both rates (calshort, five corners, signoff sim, 2026-12-21) |
| F4 | the R7 patch no longer applied once the five-decision calibration changed a comment in its context, so that fault could not run | the patch regenerated; every fault patch checked with `patch -p1 --dry-run` against the sources | all seven apply to the committed sources |
| F5 | the locked row trim_range lists its attempts' records as text in out_of_reach, where signoff reads file paths; signoff's spec check stops with OSError 36 at that row and judges no row after it (the landing CI run of 0e679bf: "signoff itself failed") | the lock now names the three records (doc/out_of_reach/trim_range_attempt_2.md, _3.md, _4.md), one attempt each | mended: the spec check runs whole and prints trim_range as unmet and out of reach (CI run of dd49e31) |
| F6 | the benches' search never took its last decision (design review D4): the upper phase's vote counts were made in a transient's plot and deleted before the lower phase, ngspice only warned ("vector fpa is not available") and took the `if` as false, so every offset, trim and calshort search kept the six-bit code | the counts made in the const plot before the first transient (`search`, benches/offsetlib.py); offsetlib's runner voids a run whose log holds "checkvalid" or "no such variable" | no such warning in the offset runs at ff_cold and tt, the trim run at tt or calshort at tt (signoff sim, 2026-12-21); the same codes in those four offset samples, R1's planted input still ends a code low with the fault (0.75 steps, trim at tt on a patched copy) and 0.25 without; calshort at tt A 30, B 30, plate_diff_uv 9.534 |
| F7 | full scale under 1.2 Vpp at tt and ff with estimated top-plate wiring | 46 fF a plate; fixed cap 13 units; rows `full_scale`, `code_errors` | met: 1.212 Vpp at ff_hot, no code wrong (CI run of 45446f4) |
| F8 | the trim drifts with vdd: with the trim held, a supply move within 1.62 to 1.98 V takes the residual past 1.2 mV | datasheet's recalibration rule: also recal after a supply change | documents only; issue 25's runs, not repeated here |
