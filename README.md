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

Every figure below is from one run: `bash .ci/run` (the whole `signoff run signoff/dunsar.toml`) on a
clean clone of commit 5d6ba46 (the commits after it changed documents, the pending list and one
schematic's comment text only), schematic netlists (nothing is drawn yet), on 2026-12-19. Worst of the
corners unless a corner is named; offset rows are the worst of 10 fixed-seed mismatch samples a corner.
That run took 68 minutes on 8 cores and ended SIGNOFF FAIL on two items the pending list did not
hold then: the own row plate_difference at ff_hot (55.2 uV), and a pending row for the stretch row
sndr_47 under which nothing failed. Both were mended in `signoff/pending` after it (the row added,
the stretch row moved to the list of parts not built); the whole sign-off was not run again since.
Everything else it missed was already pending. Only `SIGNOFF PASS` is signed off.

| row | limit | figure | corners | result |
|---|---|---|---|---|
| tone (transistor SNDR, 128 samples, M = 63) | >= 44 dB | 48.52 dB, 128 of 128 done | tt | met |
| conversion_time (nine decisions, 32 conversions) | <= 37.5 ns | 22.97 ns ss_cold, 22.85 ns ss_hot | ss_cold, ss_hot | met |
| conversion_time_25 (stretch, 25 MS/s) | <= 27.5 ns | 16.48 tt, 22.98 ss_cold, 22.81 ss_hot, 12.56 ff_cold, 13.62 ff_hot ns | all five | met (stretch) |
| power (vdd and vref, 20 MS/s) | <= 0.8 mW | 0.215 mW (0.270 mW at 25 MS/s) | tt | met |
| residual_offset (after the search) | within 1.2 mV | 0.65 tt, 0.38 ss_cold, 0.58 ss_hot, 0.66 ff_cold, 0.79 ff_hot mV | all five | met |
| offset_before (printed) | none | 11.3 tt, 10.8 ss_cold, 11.4 ss_hot, 11.4 ff_cold, 11.7 ff_hot mV | all five | printed |
| sampler_thd | <= -52 dBc | -78.4 tt, -87.3 ss_cold, -83.5 ss_hot, -76.4 ff_cold, -73.7 ff_hot | all five | met |
| trim_step | <= 1.6 mV | 1.27 tt, 0.83 ss_cold, 1.18 ss_hot, 1.32 ff_cold, 1.55 ff_hot | all five | met |
| trim_range | >= 50 mV | 39.3 tt, 25.9 ss_cold, 36.6 ss_hot, 40.7 ff_cold, 48.0 ff_hot | all five | missed (pending) |
| sndr, sndr_47, agreement (model) | 44 dB, 47 dB, 2 dB | model not built | | pending |
| cal_time_logic, cal_time_cosim, logic, flow rows | | calibration RTL, flow and co-simulation not built | | pending |
| own: conversions_done (R7) | 32 of 32 | 32 of 32 at every corner, at 20 and at 25 MS/s | all five | met |
| own: code_errors (R3, R5) | 0 | 0 at every corner, at 20 and at 25 MS/s | all five | met |
| own: both_high (R4), 10 uV input | 0 ns | 0 ns at every corner | all five | met |
| own: plate_difference (R2) | <= 50 uV | 33.7 tt, 24.8 ss_cold, 29.7 ss_hot, 44.8 ff_cold, 55.2 ff_hot uV | all five | missed at ff_hot (pending) |
| fault r1_no_half_step (R1) | must fail residual_offset | failed it | all five | caught |
| own: device_stress (sampler) | <= 1.98 V | 1.930 tt, 1.929 ss_cold, 1.894 ss_hot, 2.080 ff_cold, 2.083 ff_hot V | all five | missed at ff (pending) |

## Tools this project needs

ngspice, xschem, make and Python 3 (the Makefile installs numpy, scipy, matplotlib and pytest into
`.venv`), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Its last
line is the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list (`signoff/pending`), which is not a sign-off.

## On a fresh machine

    make tone     # a 128-sample near-Nyquist tone through the transistor chain at typical; prints its SNDR
    make test     # netlists, the Python tests and the whole sign-off (what CI runs, via .ci/run)

## Where things are

`cells/` xschem leaf cells, `spice/` the SPICE levels (comparator pair, SAR, channel), `benches/` the
sign-off's decks and commands, `model/` Python (`metrics.py`) with `tests/`, `signoff/` the
configuration, the locked limits' copy and `pending`, `docs/` design notes and the review table.
