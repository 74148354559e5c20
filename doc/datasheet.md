# Dunsar: 8-bit 20 MS/s asynchronous SAR ADC channel, SKY130

Dunsar is the sub-ADC of an optical-link receiver whose equalization runs in the digital domain: one
channel converts a 1.2 Vpp differential input at 20 MS/s into 8-bit codes. A bootstrapped NMOS
sampler puts the input on the top plates of a split-capacitor CDAC built of unit cap_mim_m3_1 half-caps,
with one redundant step (nine decisions, output weights 120 64 32 16 8 8 4 2 1). Two StrongARM
comparators alternate (A makes decisions 1, 3, 5, 7, 9, B makes 2, 4, 6, 8): one decides while the
other resets, so comparator reset leaves the asynchronous critical path (the technique of Kull et al.,
ISSCC 2014, paper 22.1). Each comparator has a 6-bit capacitive offset trim, which the start-up
calibration logic `dunsar_digital` sets by a majority-voted binary search with the comparator inputs
shorted. The sequencer and SAR registers are transistor-level cells.

Every figure below is from one run, named where it is used, most from the CI run of 45446f4 (`bash
.ci/run` on a clean clone with an empty HOME, 8 cores, 2026-12-22). The comparator pair is drawn and
its extraction (capacitance only) is simulated wherever a bench holds it. Every other block is a
schematic, and the calibration logic is its RTL in the logic bench and the co-simulation, and its
routed gates in the flow. Until the CDAC is drawn, each top plate carries 46 fF of estimated wiring:
40 fF for the array in the CDAC schematic and 6 fF for the routes to the pair, the sampler and
`short` in the channel. The channel's figures, full scale among them, include both. Only
`SIGNOFF PASS` of the project's sign-off command is signed off. That run ended SIGNOFF OPEN for the
channel and for the pair: everything that failed is on the pending list (section "Missed and
open").

```
 vinp ─50Ω─┐  ┌──────────┐ topp ┌──────────────┐        ┌──────── comparator pair (drawn) ─┐
           ├─▶│ sampler  │─────▶│ CDAC  (P, N) │──topp──▶ comp A ─┐                         │
 vinn ─50Ω─┘  │ bootstr. │─────▶│ unit caps    │──topn──▶ comp B ─┴▶ ready ─▶ rdy_a, rdy_b  │
        clk ─▶└──────────┘ topn └──────▲───────┘        └──▲── trim_a, trim_b, biasn, biasp ┘
                                       │ bp[k], bn[k]       │ clk_a, clk_b      │
                                ┌──────┴────────────────────┴───────────────────▼──┐
                      clk, cal ▶│ sequencer + 9 SAR bit cells + output register   │▶ d[8:0], done
                                └─────────────────────────────────────────────────┘
              rst_n, recal ▶ dunsar_digital (calibration search, decoder) ▶ code[7:0], code_valid, cal_done
                                      ▶ cal, biasn, biasp, trim_a[5:0], trim_b[5:0] (to the channel)
```

## Pins

| pin | direction | level | timing and use |
|---|---|---|---|
| vinp, vinn | analog in | common mode 0.9 V, 1.2 Vpp differential full scale (0.3 V amplitude a side) | from a 50 ohm source per side; tracked while clk is high |
| clk | in | 0 / vdd | 20 MHz, high 12.5 ns (track); its falling edge samples and starts a conversion, its rising edge ends it |
| vref | analog in | 0.7 V | the CDAC's reference, from the bench; its current is counted in the power |
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the analog and the transistor-level logic |
| rst_n | in (dunsar_digital) | 0 / vdd, active low | asynchronous assertion; released, it starts the calibration |
| recal | in (dunsar_digital) | 0 / vdd | one clock period high reruns the calibration (recalibration rule below) |
| code[7:0] | out (dunsar_digital) | 0 / vdd | the decoded code, updated on the falling clk |
| code_valid | out (dunsar_digital) | 0 / vdd | 1 for one period when code holds a conversion made with cal low and captured with done |
| cal_done | out (dunsar_digital) | 0 / vdd | 1 once the calibration search has released conversion |
| d[8:0], done | channel to dunsar_digital | 0 / vdd | the channel's output register: raw decisions (d[8] is decision 1) and done, loaded on the rising clk; a conversion not finished by then reads 0 in its undecided bits and done = 0 |
| cal, trim_a[5:0], trim_b[5:0] | dunsar_digital to channel | 0 / vdd | changed only on the rising clk (in track) |
| biasn, biasp | dunsar_digital to channel | 0 / vdd | the half-step units of both comparators: biasn lowers each trip point by half a trim step, biasp raises it; both 0 in conversion; changed only on the rising clk |

## Timing

```
            |<------------- T = 50 ns (20 MS/s) -------------->|
 clk   _____/‾‾‾‾‾‾‾‾‾‾\___________________________________________/‾‾‾‾‾‾‾‾‾
            | track     | sample (falling edge) and convert        | rising edge: the output
            | 12.5 ns   |<-- nine decisions, at most 37.5 ns ----->| register takes d[8:0], done;
                        |  A  B  A  B  A  B  A  B  A               | the SAR clears >= 0.3 ns later
 d, done   =X==========================================X========== (held for one period)
 code, code_valid (dunsar_digital)  ====================X======== (on the next falling edge)
 cal, trims (dunsar_digital)  changed on a rising edge only, in track
```

- Latency: a conversion sampled on falling edge n is in `d`, `done` from rising edge n+1 and in
  `code`, `code_valid` from falling edge n+1: 1 period after its sampling edge.
- At 25 MS/s (T = 40 ns) the 12.5 ns track is kept and 27.5 ns remain for the nine decisions (a
  stretch row of the specification).
- Calibration: after rst_n rises (two clock periods of synchronisation) `cal` is 1. The CDAC stays in
  reset, the bootstrapped `short` joins the top plates from the sampling edge to the rising clk, and
  every decision is a vote on zero input. A conversion in cal makes decisions 1 to 5 only (A votes
  three times, B twice) and `done` follows decision 5, so that it ends well inside the period at
  every corner, at 20 and at 25 MS/s.
- The search runs on both comparators in parallel with `biasn` at 1, so each trial rounds. For each
  of the six trim bits, MSB first, the trial code is set, one conversion is discarded, and the votes
  of six conversions decide the bit (A 17 votes, B 11), ten on the last two bits (A 29, B 19).
- The search then compares the two codes around zero: five conversions at code c + 1 with `biasn`,
  five at code c with `biasp`, their ones pooled. The trim moves to c + 1 when the ones are more than
  half, because c + 1 then lies nearer zero. This step rounds correctly also where the trim's steps
  are unequal, as at the major carry from 31 to 32.
- A conversion without done casts no vote. Eight in a row without done restart the bit being
  counted, so the search cannot wait for ever.
- The whole search takes 62 conversions plus the synchronisation, about 3.2 us. Then `cal` falls,
  `cal_done` rises and conversion is released.

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.62 to 1.98 V (1.8 V typical) |
| temperature | -40 to 100 C (27 C typical) |
| kit | SKY130 (sky130A), transistor-level analog; the calibration logic on sky130_fd_sc_hd |
| corners signed off | tt (1.8 V, 27 C); ss_cold, ss_hot (ss transistors, high res and cap, 1.62 V, -40 and 100 C); ff_cold, ff_hot (ff transistors, low res and cap, 1.98 V, -40 and 100 C) |
| crossed corners (run by hand, not signed off) | sf, fs at both supplies and temperatures, ss at 1.98 V, ff at 1.62 V, and tt transistors against low and high passives (design notes, section "Crossed corners") |
| clock | 20 MHz, high 12.5 ns; 25 MS/s (40 ns, 12.5 ns high) is a stretch row |
| input | 1.2 Vpp differential full scale, common mode 0.9 V, 50 ohm source per side |
| reference | vref 0.7 V from the bench |

## Every row of the specification, at every corner

<!-- tables.py: begin (generated from values.csv; edit doc/tables.py, not this table) -->

Figures of CI run of 45446f4 (bash .ci/run on a clean clone, empty HOME, 8 cores, 2026-12-22). Each corner shows its figure, or the least and greatest of its fixed-seed
mismatch samples. Typical is tt (the median of its samples where the row has them).

| row | limit | samples | tt | ss_cold | ss_hot | ff_cold | ff_hot | least | typical | greatest | netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cal_time_cosim | <= 8 us | - | 3.2 |  |  |  |  | 3.2 | 3.2 | 3.2 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate, RTL in d_cosim; one mismatch sample |
| tone | >= 44 dB | - | 49.41 |  |  |  |  | 49.41 | 49.41 | 49.41 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| agreement | <= 2 dB | - | 0.079 |  |  |  |  | 0.079 | 0.079 | 0.079 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| conversion_time | <= 37.5 ns | - |  | 23.91 | 23.87 |  |  | 23.87 |  | 23.91 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| sndr | >= 44 dB | - | 49.02 | 48.99 | 49.08 | 49.36 | 48.87 | 48.87 | 49.02 | 49.36 | model; its short runs: pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| sndr_47 | >= 47 (stretch) dB | - | 49.02 | 48.99 | 49.08 | 49.36 | 48.87 | 48.87 | 49.02 | 49.36 | model; its short runs: pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| conversion_time_25 | <= 27.5 (stretch) ns | - | 17.31 | 24.01 | 23.8 | 12.79 | 14.09 | 12.79 | 17.31 | 24.01 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| residual_offset | <= 1.2 mV | 10 | 0.2246 to 0.8086 | 0.0703 to 0.5039 | 0.1699 to 0.6133 | 0.2285 to 0.7695 | 0.1543 to 0.5293 | 0.0703 | 0.5254 | 0.8086 | pair extracted |
| offset_before | none (printed) mV | 10 | 1.676 to 16.61 | 1.656 to 16.18 | 1.585 to 16.71 | 1.762 to 16.58 | 1.749 to 16.82 | 1.585 | 6.04 | 16.82 | pair extracted |
| sampler_thd | <= -52 dBc | - | -85.39 | -90.03 | -80.1 | -79.64 | -80.1 | -90.03 | -85.39 | -79.64 | sampler schematic, CDAC load with 40 fF wiring estimate a top plate |
| cal_time_logic | <= 8 us | - | 4.216 |  |  |  |  | 4.216 | 4.216 | 4.216 | RTL (Icarus) |
| power | <= 0.8 mW | - | 0.3379 |  |  |  |  | 0.3379 | 0.3379 | 0.3379 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| trim_range | >= 50 mV | - | 31.08 | 21.1 | 28.89 | 31.8 | 37.05 | 21.1 | 31.08 | 37.05 | pair extracted |
| trim_step | <= 1.6 mV | - | 1.024 | 0.7022 | 0.9463 | 1.063 | 1.22 | 0.7022 | 1.024 | 1.22 | pair extracted |
| logic_failures | <= 0 | - | 0 |  |  |  |  | 0 | 0 | 0 | RTL (Icarus) |
| flow_setup_slack | >= 0 ns | - | 4.972 |  |  |  |  | 4.972 | 4.972 | 4.972 | routed sky130hd gates |
| flow_hold_slack | >= 0 ns | - | 0.1316 |  |  |  |  | 0.1316 | 0.1316 | 0.1316 | routed sky130hd gates |
| flow_drc | <= 0 | - | 0 |  |  |  |  | 0 | 0 | 0 | routed sky130hd gates |
| conversions_done | >= 32 | - | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| code_errors | <= 0 | - | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| full_scale | >= 1.2 Vpp | - | 1.236 | 1.253 | 1.251 | 1.213 | 1.212 | 1.212 | 1.236 | 1.253 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| both_high | <= 0 ns | - | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | pair extracted |
| plate_difference | <= 50 uV | - | 9.825 | 11.23 | 7.529 | 15.73 | 12.89 | 7.529 | 9.825 | 15.73 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| cal_done | >= 3 | - | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| cal_done_25 | >= 3 | - | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| cm_table_cal | >= 1 | - | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| cm_table_conv | >= 1 | - | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| cm_table_conv_20 | >= 1 | - | 1 | 1 | 1 |  |  | 1 | 1 | 1 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| offset_drift | none (printed) mV | 10 | 0.2964 to 2.256 | 0.8442 to 5.924 | 0.7056 to 3.779 | 0.77 to 3.13 | 0.5444 to 2.686 | 0.2964 | 1.043 | 5.924 | pair extracted |
| residual_rounding | <= 0.85 steps | 10 | 0.1824 to 0.7187 | 0.068 to 0.4667 | 0.2008 to 0.4761 | 0.1597 to 0.6446 | 0.1546 to 0.5142 | 0.068 | 0.4078 | 0.7187 | pair extracted |
| rounding_planted | <= 0.5 steps | - | 0.25 | 0.25 | 0.25 | 0.25 | 0.25 | 0.25 | 0.25 | 0.25 | pair extracted |
| noise_estimate | none (printed) uV | - | 284.3 | 228.6 | 319.7 | 249.3 | 339.5 | 228.6 | 284.3 | 339.5 | pair extracted |
| cdac_dnl | <= 0.5 LSB | 10 | 0.01 to 0.041 | 0.0085 to 0.0395 | 0.009 to 0.039 | 0.011 to 0.043 | 0.011 to 0.0435 | 0.0085 | 0.02325 | 0.0435 | CDAC schematic with 40 fF wiring estimate a top plate |
| device_stress | <= 1.98 V | - | 1.888 | 1.949 | 1.872 | 2.058 | 2.043 | 1.872 | 1.888 | 2.058 | sampler schematic, CDAC load with 40 fF wiring estimate a top plate |
| plate_difference_ss_cold | <= 50 uV | - |  | 11.23 |  |  |  | 11.23 |  | 11.23 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| both_high_ss_cold | <= 0 ns | - |  | 0 |  |  |  | 0 |  | 0 | pair extracted |
| cdac_dnl_ff_hot | <= 0.5 LSB | 10 |  |  |  |  | 0.011 to 0.0435 | 0.011 |  | 0.0435 | CDAC schematic with 40 fF wiring estimate a top plate |
| rounding_planted_tt | <= 0.5 steps | - | 0.25 |  |  |  |  | 0.25 | 0.25 | 0.25 | pair extracted |
| code_errors_ss_cold | <= 0 | - |  | 0 |  |  |  | 0 |  | 0 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| conversions_done_ss_cold | >= 8 | - |  | 8 |  |  |  | 8 |  | 8 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |
| conversions_done_ff_cold | >= 8 | - |  |  |  | 8 |  | 8 |  | 8 | pair extracted, other blocks schematic, 46 fF wiring estimate a top plate |

<!-- tables.py: end -->

## The project's own figures

| figure | limit or rule | least | typical (tt) | greatest | where the worst is | run |
|---|---|---|---|---|---|---|
| sampler device stress (largest gate-source, gate-drain or drain-source voltage) | 1.98 V | 1.872 V (ss_hot) | 1.888 V | 2.058 V (ff_cold) | ff: the bootstrap switch's inverter overshoot at the clock edges; missed, four recorded attempts | CI run of 45446f4, schematic sampler, CDAC load |
| full scale (256 LSB of the fitted line), 25 MS/s | >= 1.2 Vpp | 1.212 Vpp (ff_hot) | 1.236 Vpp | 1.253 Vpp (ss_cold) | ff_hot | same run, pair extracted, 46 fF of estimated wiring a top plate |
| comparator input noise (.noise at the start of integration: an estimate) | budget 400 uV rms | 229 uV (ss_cold) | 284 uV | 340 uV (ff_hot) | ff_hot | same run, pair extracted |
| offset before trim (mean of codes 31 and 32), 10 samples a corner | printed | 1.59 mV | | 16.82 mV (ff_hot) | | same run, pair extracted, mismatch |
| offset drift: residual after a search at the corner's temperature, read at the other end of -40 to 100 C | printed; recalibration rule below | 0.30 mV | | 5.92 mV (ss_cold) | | same run, pair extracted, mismatch |
| residual in local steps after the search, 10 samples a corner | <= 0.85 steps | 0.07 | | 0.719 (tt) | | same run |
| planted input 0.75 of a step above a code, distance after the noise-free search | <= 0.5 steps | 0.25 | 0.25 | 0.25 | | same run |
| code_errors, conversions_done (25 MS/s, 32 conversions) | 0 wrong, 32 of 32 | 0, 32 | 0, 32 | 0, 32 | | same run |
| both_high (each comparator's own trip point +-10 uV) | 0 ns | 0 ns | 0 ns | 0 ns | | same run |
| calibration logic: slack | flow rows | | | setup +4.97 ns (slow), hold +0.13 ns (fast), 0 DRC markers | | same run, sky130hd |

### Recalibration rule (design review L1)
The trim's millivolts a code follow the input pair's overdrive, so a trim found at one temperature
drifts with the die's temperature: up to 5.92 mV from -40 to 100 C (ss_cold, CI run of 45446f4),
0.042 mV a degree at worst. The worst residual right after a calibration is 0.961 mV (ff_hot, 50
samples, `make offset-50` on 9d2fe9c) against the 1.2 mV limit, which leaves 0.24 mV, about 5 C. Rule: pulse
`recal` whenever the die temperature has moved by 3 C since the last calibration, or at a fixed
interval short enough for the system's thermal time constant; a recalibration takes 62 conversions
(3.2 us), during which `code_valid` is 0. The trim drifts with vdd in the same way: with the trim
held, a move across the supply range takes the residual past the 1.2 mV limit, so also pulse recal
after the supply has changed since the last calibration.

## Calibration at every corner
The README's table of results gives every row with the run that made it. What the calibration looks
like to you:
- Calibration ends at every corner and at both rates: a conversion in cal makes five decisions and
  done follows decision 5; with the first fire after sixteen delay units, decision 5 comes at most
  24.5 ns after the sampling edge (ss_hot), 3.0 ns before the rising clk at 25 MS/s. Rows cal_done
  and cal_done_25 read 3 of 3 conversions done at every corner (CI run of 45446f4).
- The search's last decision compares the two codes around zero (biasn and biasp), so a trim with a
  mismatched major carry still rounds. The residual after the search is at most 0.809 mV (tt, 10
  samples a corner, CI run of 45446f4).
- With the calibration logic in the loop, the channel at tt releases conversion 3.200 us after reset
  (row cal_time_cosim, at most 8 us), with residuals of +0.108 and +0.088 mV with cal low and 19
  conversions after release all done and right (CI run of 45446f4).
- Clock to ready at ss_cold with the channel's loads is 1.135 ns at 0.1 mV and 1.663 ns at 1 uV
  (the pair's sign-off in the same run).

## Power and figure of merit
Power from vdd and vref together at 1.8 V, 27 C, 20 MS/s with a full-scale near-Nyquist tone: 0.338 mW
(row power, limit 0.8 mW; CI run of 45446f4, pair extracted, other blocks schematic). The calibration
logic's power is not in this figure (its gates switch on every clock; not simulated). With the
transistor tone's SNDR at tt (49.42 dB, 128 samples, near Nyquist): ENOB = (49.42 - 1.76) / 6.02 = 7.92
bits, Walden figure of merit P / (2^ENOB fs) = 0.338 mW / (242 x 20 MS/s) = 70 fJ a conversion step;
Schreier figure of merit SNDR + 10 log10(fs / 2 / P) = 49.42 + 104.7 = 154.1 dB. With the model's
lowest SNDR at the worst corner (48.87 dB, ff_hot): ENOB 7.83 bits.

## Layout
- Comparator pair (the drawn analog cell, layout/dunsar_comppair.tcl, Magic): 6740 um2, DRC
  (KLayout and Magic) and LVS clean (`signoff run signoff/comppair.toml`, 2026-12-21; 6638 um2 before
  the redraw).
- Calibration logic (OpenROAD on sky130hd): 86.2 x 86.2 um die, 225 cells and 52 flip-flops after
  synthesis, 0 DRC markers (row flow_drc).
- The sampler, CDAC and SAR are schematics: not laid out, so the channel's total area is not given.

![comparator pair layout](comppair-layout.png)
![calibration logic, routed](digital-layout.png)

## Curves
Made by `doc/plots.py` from the run's folders (`make plots`), CI run of 45446f4:

![transistor tone and model spectrum](tone-spectrum.png)
![SNDR at each corner](sndr-corners.png)
![trim transfer](trim-transfer.png)
![one conversion's decisions](decisions.png)

## Missed and open (signoff/pending)
- trim_range (at least 50 mV): out of reach by the specification's lock (its analysis and three
  attempts are recorded in doc/out_of_reach/); 21.1 mV at ss_cold to 37.0 mV at ff_hot with steps of
  0.70 and 1.22 mV. The untrimmed offsets (at most 18.3 mV in 100 samples) stay inside the reach.
- device_stress (own row, 1.98 V): 2.058 V at ff_cold and 2.043 V at ff_hot after the fourth attempt,
  which removed the bootstrap's own share; what is left is inverter overshoot above the rail at the
  clock edges (design notes, bootstrap switch).
- pair_ready and pair_ready_1uv (the pair's own rows): met with the pair extracted and the channel's
  loads, but the loads (bit cells, delay unit, NAND2) are schematics until the SAR is drawn, so the
  pair's sign-off holds both rows open.
- Faults R4 and R7: the review's tests do not catch them (listed misses).
- Not run: the co-simulation at ss_hot and ss_cold (`make cosim-slow`).
- The crossed corners (run by hand, not signed off): the sampler's stress exceeds 1.98 V at every
  1.98 V crossing; the pair's ready times there were not rerun on the redrawn pair.
