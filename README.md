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
        clk ─▶└──────────┘ topn └──────▲───────┘        └──▲──trim_a[5:0], trim_b[5:0], cal──────┘
                                       │ bp[k], bn[k]       │ clk_a, clk_b           │
                                ┌──────┴────────────────────┴────────────────────────▼──┐
                      clk, cal ▶│ sequencer + 9 SAR bit cells + output register        │▶ d[8:0], done
                                └──────────────────────────────────────────────────────┘
              rst_n, recal ▶ dunsar_digital (SystemVerilog: calibration search, decoder) ▶ code[7:0], code_valid, cal_done
                                   ▶ cal, trim_a[5:0], trim_b[5:0] back to the channel
```

## Results

Every figure below is from one run: the CI run of 370c8a7 (`bash .ci/run` on a clean clone with an empty HOME, 8 cores, 2026-12-20: 53.5 minutes, exit 0). The comparator pair is drawn and its extraction
(capacitance only) is simulated wherever a bench holds it; every other analog block is a schematic;
the calibration logic is its RTL (logic bench, co-simulation) and its routed gates (flow). Worst of
the corners unless a corner is named; offset rows are the worst of 10 fixed-seed mismatch samples a
corner. The channel's sign-off ended SIGNOFF OPEN (everything that failed is on the pending list:
trim_range, device_stress and the faults R4 and R7 that their tests do not catch), and so did the
pair's own configuration (pair_ready at ss_cold, measured at the comparators' own trip point since
this issue). Only `SIGNOFF PASS` is signed off. The datasheet (`docs/datasheet.md`) has every row at
every corner.

| row | limit | figure | corners | result |
|---|---|---|---|---|
| tone (transistor SNDR, 128 samples, M = 63) | >= 44 dB | 50.06 dB, 128 of 128 done | tt | met |
| sndr (model, near-Nyquist 1024-sample tone, lowest of 20 mismatch draws) | >= 44 dB | 49.25 tt, 49.27 ss_cold, 49.00 ss_hot, 49.20 ff_cold, 49.03 ff_hot dB | all five | met |
| sndr_47 (stretch, model) | >= 47 dB | 49.00 dB (ss_hot) | all five | met (stretch) |
| agreement (model against transistors, same 128-sample tone, noise off) | <= 2 dB | 0.066 dB (model 50.13, transistors 50.06) | tt | met |
| conversion_time (nine decisions, 32 conversions, 20 MS/s) | <= 37.5 ns | 25.17 ss_cold, 25.20 ss_hot ns | ss_cold, ss_hot | met |
| conversion_time_25 (stretch, 25 MS/s) | <= 27.5 ns | 18.21 tt, 25.17 ss_cold, 24.84 ss_hot, 13.41 ff_cold, 14.81 ff_hot ns | all five | met (stretch) |
| power (vdd and vref, 20 MS/s) | <= 0.8 mW | 0.333 mW | tt | met |
| residual_offset (after the search, at conversion's common modes) | within 1.2 mV | 0.715 tt, 0.570 ss_cold, 0.793 ss_hot, 1.027 ff_cold, 0.906 ff_hot mV | all five | met |
| offset_before (printed) | none | 13.7 tt, 14.0 ss_cold, 13.7 ss_hot, 13.7 ff_cold, 13.5 ff_hot mV | all five | printed |
| sampler_thd | <= -52 dBc | -78.4 tt, -87.3 ss_cold, -83.5 ss_hot, -76.4 ff_cold, -73.7 ff_hot | all five | met |
| trim_step | <= 1.6 mV | 0.84 tt, 0.57 ss_cold, 0.77 ss_hot, 0.87 ff_cold, 1.04 ff_hot | all five | met |
| trim_range | >= 50 mV | 25.7 tt, 16.8 ss_cold, 23.7 ss_hot, 26.3 ff_cold, 32.1 ff_hot | all five | missed (pending) |
| cal_time_logic (logic bench, worst of 113 cases, 30 % of conversions cut) | <= 8 us | 1.866 us | tt (clocked) | met |
| cal_time_cosim (channel with the logic in d_cosim, one mismatch sample) | <= 8 us | 1.500 us; known offsets A -7.28, B +4.41 mV; residuals with cal low A +0.06, B -0.02 mV; 36 conversions after release, none wrong | tt | met |
| logic_failures | 0 | 0 | (no corner) | met |
| flow_setup_slack, flow_hold_slack (slow and fast Liberty corners) | >= 0 ns | +5.36 ns, +0.16 ns | (the flow's own) | met |
| flow_drc (routed GDS) | 0 | 0 | | met |
| own: pair_ready (the drawn pair alone, 0.1 mV above each comparator's own trip point) | <= 1.2 ns | 0.906 tt, 1.389 ss_cold, 0.722 ff_hot ns | tt, ss_cold, ff_hot | missed at ss_cold (pending); the 1.193 ns reported before was at the pair's layout offset (review F2) |
| own: pair DRC (KLayout, Magic) and LVS | clean | clean; 6638 um2, 146 devices | | met |
| own: conversions_done (R7), 25 MS/s | 32 of 32 | 32 of 32 at every corner | all five | met |
| own: code_errors (R3, R5, L4), 25 MS/s | 0 beyond 0.75 LSB | 0 at every corner | all five | met |
| own: full_scale (L4), 25 MS/s | >= 1.2 Vpp | 1.224 tt, 1.235 ss_cold, 1.234 ss_hot, 1.213 ff_cold, 1.212 ff_hot Vpp | all five | met |
| own: both_high (R4), each comparator's own trip point +-10 uV | 0 ns | 0 ns at every corner | all five | met |
| own: plate_difference (R2) | <= 50 uV | 6.1 tt, 14.7 ss_cold, 8.7 ss_hot, 17.7 ff_cold, 7.8 ff_hot uV | all five | met |
| own: cdac_dnl, 10 samples | <= 0.5 LSB | at most 0.043 LSB | all five | met |
| own: device_stress (sampler) | <= 1.98 V | 1.930 tt, 1.929 ss_cold, 1.894 ss_hot, 2.080 ff_cold, 2.083 ff_hot V | all five | missed at ff (pending) |
| own: noise_estimate (.noise, an estimate; printed) | none (budget 400 uV) | 259 tt, 219 ss_cold, 290 ss_hot, 231 ff_cold, 304 ff_hot uV rms | all five | printed |
| own: offset_drift (printed) | none | 2.48 tt, 6.63 ss_cold, 4.15 ss_hot, 4.15 ff_cold, 2.72 ff_hot mV | all five | printed; recalibration rule in the datasheet |
| faults R1, R2, R3, R5, R6 (design review) | each must fail its row | R1 residual_offset 1.410 mV (ss_hot sample 2); R2 plate_difference 212858 uV (ss_cold); R3 cdac_dnl 0.913 LSB (ff_cold); R5 code_errors 24 (ss_cold, 25 MS/s); R6 conversions_done 0 (ss_cold, 25 MS/s) | all five | caught |
| faults R4, R7 | must fail both_high, conversions_done | not caught: both rows still met with the fault | all five | listed misses (pending) |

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

## Where things are

`cells/` xschem leaf cells, `spice/` the SPICE levels (comparator pair, SAR, channel), `layout/` the
comparator pair's Magic script (`make layout`; picture in `docs/comppair-layout.png`), `rtl/` the
calibration logic `dunsar_digital`, `tb/` its logic bench, `flow/` its OpenROAD flow, `benches/` the
sign-off's decks and commands, `model/` Python (`metrics.py`, the model `dunsar_model.py`) with
`tests/`, `signoff/` the configurations (`dunsar.toml` the channel, `comppair.toml` the drawn pair,
`crossed.toml` the crossed corners, run by hand), the locked limits' copy, the faults and `pending`,
`docs/` the datasheet, its plots and their generators, design notes and the review table.
