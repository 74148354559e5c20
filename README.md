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
```

## Results

Every figure below is from one run: `bash .ci/run` (both `signoff run`s, the comparator pair drawn
and the channel, with the R1 fault) on a clean clone of commit 88bd783 with an empty HOME, on
2026-12-20, on 8 cores. The comparator pair is drawn and its extraction (capacitance only) is
simulated; every other block is a schematic. Worst of the corners unless a corner is named; offset
rows are the worst of 10 fixed-seed mismatch samples a corner. That run took 17.1 minutes
(issue budget: 60) and ended SIGNOFF OPEN: everything that failed is on the pending list (the parts
of the specification not built yet, trim_range and device_stress); the pair's own configuration
ended SIGNOFF PASS. The same `.ci/run` on a clean clone of aec1d61, which changed only documents
and pending reasons, took 16.7 minutes, gave the same figures and verdicts, and exited 0. Only
`SIGNOFF PASS` is signed off.

| row | limit | figure | corners | result |
|---|---|---|---|---|
| tone (transistor SNDR, 128 samples, M = 63) | >= 44 dB | 50.06 dB, 128 of 128 done | tt | met |
| conversion_time (nine decisions, 32 conversions, 20 MS/s) | <= 37.5 ns | 25.17 ss_cold, 25.20 ss_hot ns | ss_cold, ss_hot | met |
| conversion_time_25 (stretch, 25 MS/s) | <= 27.5 ns | 18.21 tt, 25.17 ss_cold, 24.84 ss_hot, 13.41 ff_cold, 14.81 ff_hot ns | all five | met (stretch) |
| power (vdd and vref, 20 MS/s) | <= 0.8 mW | 0.333 mW | tt | met |
| residual_offset (after the search, at conversion's common modes) | within 1.2 mV | 0.715 tt, 0.570 ss_cold, 0.793 ss_hot, 1.027 ff_cold, 0.906 ff_hot mV | all five | met |
| offset_before (printed) | none | 13.7 tt, 14.0 ss_cold, 13.7 ss_hot, 13.7 ff_cold, 13.5 ff_hot mV | all five | printed |
| sampler_thd | <= -52 dBc | -78.4 tt, -87.3 ss_cold, -83.5 ss_hot, -76.4 ff_cold, -73.7 ff_hot | all five | met |
| trim_step | <= 1.6 mV | 0.84 tt, 0.57 ss_cold, 0.77 ss_hot, 0.87 ff_cold, 1.04 ff_hot | all five | met |
| trim_range | >= 50 mV | 25.7 tt, 16.8 ss_cold, 23.7 ss_hot, 26.3 ff_cold, 32.1 ff_hot | all five | missed (pending) |
| sndr, sndr_47, agreement (model) | 44 dB, 47 dB, 2 dB | model not built | | pending |
| cal_time_logic, cal_time_cosim, logic, flow rows | | calibration RTL, flow and co-simulation not built | | pending |
| own: pair_ready (the drawn pair alone, 0.1 mV) | <= 1.2 ns | 0.820 tt, 1.193 ss_cold, 0.652 ff_hot ns | tt, ss_cold, ff_hot | met |
| own: pair DRC (KLayout, Magic) and LVS | clean | clean; 6638 um2, 1316 fF of wiring | | met |
| own: conversions_done (R7), 25 MS/s | 32 of 32 | 32 of 32 at every corner | all five | met |
| own: code_errors (R3, R5, L4), 25 MS/s | 0 beyond 0.75 LSB | 0; worst 0.57 tt, 0.54 ss_cold, 0.57 ss_hot, 0.52 ff_cold, 0.45 ff_hot LSB | all five | met |
| own: full_scale (L4), 25 MS/s | >= 1.2 Vpp | 1.224 tt, 1.235 ss_cold, 1.234 ss_hot, 1.213 ff_cold, 1.212 ff_hot Vpp | all five | met |
| own: both_high (R4), 10 uV input, drawn pair | 0 ns | 0 ns at every corner | all five | met |
| own: plate_difference (R2) | <= 50 uV | 6.1 tt, 14.7 ss_cold, 8.7 ss_hot, 17.7 ff_cold, 7.8 ff_hot uV | all five | met |
| own: cdac_dnl, 10 samples | <= 0.5 LSB | 0.041 tt, 0.039 ss_cold, 0.039 ss_hot, 0.043 ff_cold, 0.043 ff_hot LSB | all five | met |
| own: device_stress (sampler) | <= 1.98 V | 1.930 tt, 1.929 ss_cold, 1.894 ss_hot, 2.080 ff_cold, 2.083 ff_hot V | all five | missed at ff (pending) |
| own: noise_estimate (.noise, an estimate; printed) | none (budget 400 uV) | 259 tt, 219 ss_cold, 290 ss_hot, 231 ff_cold, 304 ff_hot uV rms | all five | printed |
| own: offset_drift (printed) | none | 2.48 tt, 6.63 ss_cold, 4.15 ss_hot, 4.15 ff_cold, 2.72 ff_hot mV | all five | printed |
| fault r1_no_half_step (R1) | must fail residual_offset | caught: 1.410 mV at ss_hot sample 2 with the fault | all five | met |

The crossed corners (sf, fs, ff at low supply, ss at high supply, transistors against passives) were
run by hand outside CI with `signoff/crossed.toml`; what they showed is in the design notes (section
"Crossed corners"): the sampler's device stress exceeds 1.98 V at every 1.98 V crossing (pending),
the drawn pair's clock-to-ready is 1.214 ns at ss_rclow against the 1.2 ns budget, and everything
else converts and meets its rows.

## Tools this project needs

ngspice, xschem, Magic, Netgen, KLayout, make and Python 3 (the Makefile installs numpy, scipy,
matplotlib and pytest into `.venv`), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. Its last
line is the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list (`signoff/pending`), which is not a sign-off.

## On a fresh machine

    make tone     # a 128-sample near-Nyquist tone through the transistor chain at typical; prints its SNDR
    make test     # netlists, the pair's layout, the Python tests and the whole sign-off (what CI runs, via .ci/run)

`make tone` prints `sndr_tran_db` and then exits non-zero: its row `agreement` (model against
transistors) has no figure until the Python model exists (next issue), and `signoff sim` exits
non-zero when a row of its bench has no figure.

## Where things are

`cells/` xschem leaf cells, `spice/` the SPICE levels (comparator pair, SAR, channel), `layout/` the
comparator pair's Magic script (`make layout`; picture in `docs/comppair-layout.png`), `benches/` the
sign-off's decks and commands, `model/` Python (`metrics.py`) with `tests/`, `signoff/` the
configurations (`dunsar.toml` the channel, `comppair.toml` the drawn pair, `crossed.toml` the crossed
corners, run by hand), the locked limits' copy and `pending`, `docs/` design notes and the review
table.
