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
and the channel) on a clean clone of commit 3115441 with an empty HOME, on 2026-12-20. The comparator
pair is drawn and its extraction (capacitance only) is simulated; every other block is a schematic.
Worst of the corners unless a corner is named; offset rows are the worst of 10 fixed-seed mismatch
samples a corner. That run took 110.5 minutes on 8 cores (two or three of them busy with scratch
runs of the crossed corners for its first 50 minutes), against the issue's budget of 60. It ended SIGNOFF FAIL (the pair's
own configuration: SIGNOFF OPEN) on three items the pending list did not hold then: residual_offset
at ff_cold, plate_difference on the drawn pair, and the R1 fault, which can catch nothing while
residual_offset fails without it. All three were added to `signoff/pending` after it; the whole
sign-off was not run again. The commits after it changed documents, the pending
list, the tools `.ci/run` checks for, the Makefile (the pair's sign-off now runs beside the
channel's) and the conversion bench's read point of the held input (100 ps before the first fire
instead of 20 ps); that run's `conversion` waves, analysed again with that read point, give the same
rows (no wrong code, worst 0.65 LSB). Only `SIGNOFF PASS` is signed off.

| row | limit | figure | corners | result |
|---|---|---|---|---|
| tone (transistor SNDR, 128 samples, M = 63) | >= 44 dB | 49.26 dB, 128 of 128 done | tt | met |
| conversion_time (nine decisions, 32 conversions, 20 MS/s) | <= 37.5 ns | 26.72 ss_cold, 26.20 ss_hot ns | ss_cold, ss_hot | met |
| conversion_time_25 (stretch, 25 MS/s) | <= 27.5 ns | 19.09 tt, 26.90 ss_cold, 26.12 ss_hot, 14.47 ff_cold, 15.65 ff_hot ns | all five | met (stretch) |
| power (vdd and vref, 20 MS/s) | <= 0.8 mW | 0.307 mW | tt | met |
| residual_offset (after the search, at conversion's common modes) | within 1.2 mV | 0.66 tt, 0.36 ss_cold, 0.69 ss_hot, 1.29 ff_cold, 1.15 ff_hot mV | all five | missed at ff_cold (pending) |
| offset_before (printed) | none | 12.4 tt, 12.1 ss_cold, 12.6 ss_hot, 12.2 ff_cold, 12.6 ff_hot mV | all five | printed |
| sampler_thd | <= -52 dBc | -78.4 tt, -87.3 ss_cold, -83.5 ss_hot, -76.4 ff_cold, -73.7 ff_hot | all five | met |
| trim_step | <= 1.6 mV | 0.90 tt, 0.60 ss_cold, 0.82 ss_hot, 0.92 ff_cold, 1.10 ff_hot | all five | met |
| trim_range | >= 50 mV | 27.3 tt, 18.2 ss_cold, 25.2 ss_hot, 27.9 ff_cold, 33.8 ff_hot | all five | missed (pending) |
| sndr, sndr_47, agreement (model) | 44 dB, 47 dB, 2 dB | model not built | | pending |
| cal_time_logic, cal_time_cosim, logic, flow rows | | calibration RTL, flow and co-simulation not built | | pending |
| own: pair_ready (the drawn pair alone, 0.1 mV) | <= 1.2 ns | 0.893 tt, 1.339 ss_cold, 0.700 ff_hot ns | tt, ss_cold, ff_hot | missed at ss_cold (pending) |
| own: pair DRC (KLayout, Magic) and LVS | clean | clean; 6374 um2, 1248 fF of wiring | | met |
| own: conversions_done (R7), 25 MS/s | 32 of 32 | 32 of 32 at every corner | all five | met |
| own: code_errors (R3, R5, L4), 25 MS/s | 0 beyond 0.75 LSB | 0; worst 0.59 tt, 0.71 ss_cold, 0.60 ss_hot, 0.56 ff_cold, 0.51 ff_hot LSB | all five | met |
| own: full_scale (L4), 25 MS/s | >= 1.2 Vpp | 1.226 tt, 1.239 ss_cold, 1.234 ss_hot, 1.218 ff_cold, 1.217 ff_hot Vpp | all five | met |
| own: both_high (R4), 10 uV input, drawn pair | 0 ns | 0 ns at every corner | all five | met |
| own: plate_difference (R2) | <= 50 uV | 111.4 tt, 98.4 ss_cold, 109.1 ss_hot, 107.5 ff_cold, 141.1 ff_hot uV (the drawn comparator's clock kicks the plates) | all five | missed (pending) |
| own: cdac_dnl, 10 samples | <= 0.5 LSB | 0.041 tt, 0.039 ss_cold, 0.039 ss_hot, 0.043 ff_cold, 0.043 ff_hot LSB | all five | met |
| own: device_stress (sampler) | <= 1.98 V | 1.930 tt, 1.929 ss_cold, 1.894 ss_hot, 2.080 ff_cold, 2.083 ff_hot V | all five | missed at ff (pending) |
| own: noise_estimate (.noise, an estimate; printed) | none (budget 400 uV) | 259 tt, 219 ss_cold, 290 ss_hot, 231 ff_cold, 304 ff_hot uV rms | all five | printed |
| own: offset_drift (printed) | none | 1.56 tt, 4.16 ss_cold, 3.03 ss_hot, 3.30 ff_cold, 1.80 ff_hot mV | all five | printed |
| fault r1_no_half_step (R1) | must fail residual_offset | not judged: the row fails without it (ff_cold); with it the residual stayed within 0.80 mV at tt and ss_cold | all five | pending |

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
