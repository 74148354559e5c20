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

RESULTS_INTRO

| row | limit | figure | corners | result |
|---|---|---|---|---|
RESULTS_TABLE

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
