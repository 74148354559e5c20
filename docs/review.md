# Review table

Each finding of the design review of the architecture (R1 to R8), and each case of the second review
of the plan, with the test or run that covers it and its last result. "Last result" names the run;
"not run" means what it says.

## Design review of the architecture

| ID | finding | covered by | last result |
|---|---|---|---|
| R1 | trim search truncated, residual up to a full step | `offset` bench: the rounding search with the `cal` half-step unit; row `residual_offset` (10 samples, all five corners) | see below |
| R2 | plain `short` switch does not conduct at ss_cold | `dunsar_bootsw` as `short`; `calshort` bench, own row `plate_difference` (max 50 uV, every corner) | see below |
| R3 | one large MIM per CDAC half bends the ratios at the cap corners | `dunsar_cdac` built of unit half-cap instances; `conversion` bench, own row `code_errors` (every corner) | see below |
| R4 | `rdy = a_p or a_n` fires with both outputs high on small inputs | one-hot comparator outputs and one-rail bit cells; `comparator` bench, own row `both_high` (every corner) | see below |
| R5 | NMOS drivers to vref end near threshold at ss_cold | `nfet_01v8_lvt` drivers to vref; `conversion` at ss_cold and ss_hot, row `code_errors` | see below |
| R6 | timing budget missed the 25 MS/s stretch | step-dependent fire delay in `dunsar_sar`; rows `conversion_time`, `conversion_time_25` | see below |
| R7 | output register races the SAR clear on the rising clk | clear delayed after the rising clk in `dunsar_sar`; own row `conversions_done` (32 of 32, every corner) | see below |
| R8 | trim reach at the smallest-step corner covers only 3 sigma | input-pair area for sigma <= 6 mV; rows `offset_before`, `trim_range`, `trim_step` | see below |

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
