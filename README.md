# Dunsar

Dunsar is an 8-bit, 20 MS/s asynchronous SAR ADC channel on SKY130 (1.62 to 1.98 V, -40 to 100 C),
the sub-ADC of an optical-link receiver. A bootstrapped sampler puts a 1.2 Vpp differential input on
the top plates of a split-capacitor CDAC with one redundant step (nine decisions, weights
120 64 32 16 8 8 4 2 1). Two StrongARM comparators alternate, one deciding while the other resets,
so comparator reset leaves the asynchronous critical path; each has a 6-bit capacitive offset trim
that a start-up calibration search sets. The technique follows Kull et al., ISSCC 2014, paper 22.1.

```
 vinp ─50Ω─┐  ┌──────────┐ topp ┌──────────────┐        ┌─────────────── comparator pair ─────────┐
           ├─▶│ sampler  │─────▶│ CDAC  (P, N) │──topp──▶ comp A ─┐                                │
 vinn ─50Ω─┘  │ bootstr. │─────▶│ unit caps    │──topn──▶ comp B ─┴▶ ready detect ─▶ rdy_a, rdy_b  │
        clk ─▶└──────────┘ topn └──────▲───────┘        └──▲──trim_a, trim_b, biasn, biasp───────┘
                                       │ bp[k], bn[k]       │ clk_a, clk_b           │
                                ┌──────┴────────────────────┴────────────────────────▼──┐
                      clk, cal ▶│ sequencer + 9 SAR bit cells + output register        │▶ d[8:0], done
                                └──────────────────────────────────────────────────────┘
              rst_n, recal ▶ dunsar_digital (SystemVerilog: calibration search, decoder) ▶ code[7:0], code_valid, cal_done
                                   ▶ cal, biasn, biasp, trim_a[5:0], trim_b[5:0] back to the channel
```

## Results

The figures below are from the CI run of 45446f4 (`bash .ci/run` on a clean clone with an empty
HOME, 8 cores, 2026-12-22, with the lock beside the clone) unless a row names another run. In that
run the comparator pair is drawn and its extraction (capacitance only, fingers merged with their
mismatch) is simulated wherever a bench holds it. Every other analog block is a schematic, and the
calibration logic is its RTL (logic bench, co-simulation) and its routed gates (flow). Each CDAC top
plate carries 46 fF of estimated wiring in every channel bench (40 fF for the array in the CDAC
schematic, 6 fF for the routes in the channel), so the channel's figures, full scale among them,
include it. Offset rows are the worst of 10 fixed-seed mismatch samples a corner.

That run ended SIGNOFF OPEN for the channel and for the pair: everything that failed is on the
pending list (`signoff/pending`), and only `SIGNOFF PASS` is signed off. Its cost against the
reference run R of the same machine is in the design notes (section "Cost of the sign-off against
the reference run R"). The commits after 45446f4 change only documents, the reasons in the
pending list and one docstring; the CI run of 3902565 gave the same full_scale, code_errors, tone,
agreement and cal_time_cosim (design notes, ninth measurement).

| row | limit | figure | run |
|---|---|---|---|
| conversion_time (nine decisions, 32 conversions, 20 MS/s) | <= 37.5 ns | 23.91 ss_cold, 23.87 ss_hot ns | CI run of 45446f4 |
| conversion_time_25 (stretch, 25 MS/s) | <= 27.5 ns | 17.31 tt, 24.01 ss_cold, 23.80 ss_hot, 12.79 ff_cold, 14.09 ff_hot ns | the same |
| power (vdd and vref, 20 MS/s, tt) | <= 0.8 mW | 0.338 mW | the same |
| conversions_done, code_errors, full_scale (own, 25 MS/s, 46 fF of estimated wiring a top plate) | 32 of 32; 0 beyond 0.75 LSB; >= 1.2 Vpp | 32 of 32 and 0 wrong at every corner; full scale 1.236 tt, 1.253 ss_cold, 1.251 ss_hot, 1.213 ff_cold, 1.212 ff_hot Vpp | the same |
| cm_table_conv, cm_table_conv_20, cm_table_cal (own) | inside the offset bench's table | inside at every corner and both rates | the same |
| residual_offset (after the search, at conversion's common modes) | within 1.2 mV | 0.809 tt, 0.504 ss_cold, 0.613 ss_hot, 0.770 ff_cold, 0.529 ff_hot mV | the same |
| offset_before, offset_drift (printed) | none | before at most 16.82 mV; drift at most 5.92 mV (ss_cold) | the same |
| residual_rounding (own, D4) | <= 0.85 steps | at most 0.719 (tt) | the same |
| rounding_planted (own, R1) | <= 0.5 steps | 0.25 at every corner | the same |
| offset at ff_hot, 50 samples (make offset-50) | within 1.2 mV | residual at most 0.961 mV (sample 26), rounding at most 0.751 steps, before 1.75 to 18.31 mV, drift at most 2.69 mV; the last decision moved 1 of the 100 comparators a code up | offset at ff_hot, 50 samples, `signoff sim` on the clone of 9d2fe9c after its CI run, 2026-12-21 |
| sampler_thd | <= -52 dBc | -85.4 tt, -90.0 ss_cold, -80.1 ss_hot, -79.6 ff_cold, -80.1 ff_hot dBc | CI run of 45446f4 |
| device_stress (own) | <= 1.98 V | 1.888 tt, 1.949 ss_cold, 1.872 ss_hot, 2.058 ff_cold, 2.043 ff_hot V: missed at ff (pending) | the same |
| sndr (model, near-Nyquist 1024-sample tone, lowest of 20 draws) | >= 44 dB | 49.02 tt, 48.99 ss_cold, 49.08 ss_hot, 49.36 ff_cold, 48.87 ff_hot dB | the same |
| sndr_47 (stretch) | >= 47 dB | 48.87 dB (ff_hot) | the same |
| tone (transistor chain, 128 samples) | >= 44 dB | 49.42 dB | the same |
| agreement (model against transistors) | <= 2 dB | 0.079 dB | the same |
| cal_time_logic, logic_failures | <= 8 us; 0 | 4.216 us (worst of 229 cases, up to 30 % of conversions cut); 0 failures | the same |
| cal_time_cosim | <= 8 us | 3.200 us (62 conversions of search); trims A 31, B 28 against known offsets of +0.66 and +3.91 mV at code 32; residuals with cal low +0.108 (A) and +0.088 mV (B); 19 conversions after release, all done, none wrong | CI run of 45446f4 |
| flow_setup_slack, flow_hold_slack, flow_drc | >= 0 ns; 0 | +4.97 ns, +0.13 ns; 0 | CI run of 45446f4 |
| trim_step | <= 1.6 mV | 1.02 tt, 0.70 ss_cold, 0.95 ss_hot, 1.06 ff_cold, 1.22 ff_hot mV | the same |
| trim_range | >= 50 mV | 31.1 tt, 21.1 ss_cold, 28.9 ss_hot, 31.8 ff_cold, 37.0 ff_hot mV: out of reach (pending) | the same |
| both_high (own, R4) | 0 ns | 0 ns at every corner | the same |
| noise_estimate (.noise, an estimate; printed) | none (budget 400 uV) | 284 tt, 229 ss_cold, 320 ss_hot, 249 ff_cold, 340 ff_hot uV rms | the same |
| cdac_dnl (own, 10 samples) | <= 0.5 LSB | at most 0.044 LSB (ff_hot) | the same |
| plate_difference, cal_done, cal_done_25 (own, R2 and D1) | <= 50 uV; 3 of 3 at 20 and at 25 MS/s | plates 9.8 tt, 11.2 ss_cold, 7.5 ss_hot, 15.7 ff_cold, 12.9 ff_hot uV with full-scale samples; 3 of 3 done at both rates at every corner | the same |
| pair_ready, pair_ready_1uv (the pair's own rows, D3) | <= 1.2 ns at 0.1 mV; <= 3.74 ns at 1 uV | 0.769 tt, 1.135 ss_cold, 0.632 ff_hot ns and 1.663 ns at 1 uV (ss_cold), held open while the loads are schematics (pending) | the pair's sign-off in the CI run of 45446f4 |
| faults R1, R2, R3, R5, R6 (design review) | each must fail its row | R1 rounding_planted 0.75 steps at tt; R2 232270 uV at ss_cold with the plain short; R3 cdac_dnl 0.858 to 0.913 LSB at ff_hot; R5 6 of 8 codes wrong and R6 3 of 8 conversions done at ss_cold (25 MS/s, 8-conversion records): each caught | the faults check of the CI run of 45446f4 |
| faults R4, R7 | must fail both_high_ss_cold, conversions_done_ff_cold | R4 both_high 0 ns at ss_cold; R7 8 of 8 done and 0 wrong at ff_cold: not caught, listed misses (pending) | the same |

The crossed corners (sf, fs, ff at low supply, ss at high supply, transistors against passives) were
run by hand outside CI with `signoff/crossed.toml`; what they showed is in the design notes (section
"Crossed corners"): the sampler's device stress exceeds 1.98 V at every 1.98 V crossing (pending),
and everything else converts and meets its rows. Their comparator figures (1.214 ns of
clock-to-ready at ss_rclow) were measured before the comparator benches found the comparators' own
trip point (review F2), so they are not at 10 uV or 0.1 mV; they were not run again (pending).

## Tools this project needs

ngspice (with XSPICE's d_cosim), xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys and
OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), make and Python 3 (the Makefile installs numpy,
scipy, matplotlib and pytest into `.venv`), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Its last line is the verdict: only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`), which
is not a sign-off.

## On a fresh machine

    make tone     # a 128-sample near-Nyquist tone through the transistor chain at typical: its SNDR, the model's on the same tone, and their difference
    make test     # netlists, the pair's layout, the Python tests and the whole sign-off (what CI runs, via .ci/run)

`make logic`, `make flow` and `make cosim` run the calibration logic's bench, its OpenROAD flow and
the co-simulation alone; `make plots` draws the datasheet's curves from the last sign-off run.
`make cosim-slow` runs the co-simulation at ss_hot and ss_cold, and `make offset-50` the offset bench
with 50 samples at ff_hot: both are too long for CI, and their figures go into the design notes.

## Where things are

`cells/` xschem leaf cells, `spice/` the SPICE levels (comparator pair, SAR, channel), `layout/` the
comparator pair's Magic script (`make layout`; picture in `doc/comppair-layout.png`), `rtl/` the
calibration logic `dunsar_digital`, `tb/` its logic bench, `flow/` its OpenROAD flow, `benches/` the
sign-off's decks and commands, `model/` Python (`metrics.py`, the model `dunsar_model.py`) with
`tests/`, `signoff/` the configurations (`dunsar.toml` the channel, `comppair.toml` the drawn pair,
`crossed.toml` the crossed corners, run by hand), the locked limits' copy, the faults and `pending`,
`doc/` the datasheet, its plots and their generators, design notes, the review table and the records of the attempts at trim_range (`doc/out_of_reach/`, named by the locked row).
