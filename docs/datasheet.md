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

Every figure below is from one run, named where it is used: the CI run of 370c8a7 (`bash .ci/run` on a clean clone with an empty HOME, 8 cores, 2026-12-20: 53.5 minutes, exit 0). The comparator pair is
drawn and its extraction (capacitance only) is simulated wherever a bench holds it; every other
block is a schematic; the calibration logic is its RTL in the logic bench and the co-simulation, and
its routed gates in the flow. Only `SIGNOFF PASS` of the project's sign-off command is signed off;
this run ended SIGNOFF OPEN: what fails is on the pending list (section "Missed and open").

```
 vinp ─50Ω─┐  ┌──────────┐ topp ┌──────────────┐        ┌──────── comparator pair (drawn) ─┐
           ├─▶│ sampler  │─────▶│ CDAC  (P, N) │──topp──▶ comp A ─┐                         │
 vinn ─50Ω─┘  │ bootstr. │─────▶│ unit caps    │──topn──▶ comp B ─┴▶ ready ─▶ rdy_a, rdy_b  │
        clk ─▶└──────────┘ topn └──────▲───────┘        └──▲── trim_a, trim_b, cal ────────┘
                                       │ bp[k], bn[k]       │ clk_a, clk_b      │
                                ┌──────┴────────────────────┴───────────────────▼──┐
                      clk, cal ▶│ sequencer + 9 SAR bit cells + output register   │▶ d[8:0], done
                                └─────────────────────────────────────────────────┘
              rst_n, recal ▶ dunsar_digital (calibration search, decoder) ▶ code[7:0], code_valid, cal_done
                                      ▶ cal, trim_a[5:0], trim_b[5:0] (to the channel)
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
- Calibration: after rst_n rises (two clock periods of synchronisation) `cal` is 1; the CDAC stays in
  reset, the bootstrapped `short` joins the top plates from the sampling edge to the rising clk, and
  every decision is a vote on zero input. Six trim bits, MSB first, both comparators in parallel: one
  conversion discarded after each trial code, three conversions a bit (A 15 votes, B 11), five on
  the last two (A 25, B 19); a conversion without done casts no vote. 28 conversions: 1.4 us plus the
  synchronisation. Then `cal` falls, `cal_done` rises and conversion is released.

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

<!-- tables.py: begin (generated from values.csv; edit docs/tables.py, not this table) -->

Figures of the CI run of 370c8a7 (bash .ci/run on a clean clone, empty HOME, 8 cores, 2026-12-20). Each corner shows its figure, or the least and greatest of its fixed-seed
mismatch samples. Typical is tt (the median of its samples where the row has them).

| row | limit | samples | tt | ss_cold | ss_hot | ff_cold | ff_hot | least | typical | greatest | netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|
| conversion_time | <= 37.5 ns | - |  | 25.17 | 25.2 |  |  | 25.17 |  | 25.2 | pair extracted, other blocks schematic |
| residual_offset | <= 1.2 mV | 10 | 0.1602 to 0.7148 | 0.1152 to 0.5703 | 0.1367 to 0.793 | 0.1348 to 1.027 | 0.1523 to 0.9062 | 0.1152 | 0.5176 | 1.027 | pair extracted |
| offset_before | none (printed) mV | 10 | 2.893 to 13.68 | 3.532 to 14.02 | 2.922 to 13.73 | 2.893 to 13.71 | 2.453 to 13.45 | 2.453 | 8.559 | 14.02 | pair extracted |
| sampler_thd | <= -52 dBc | - | -78.43 | -87.26 | -83.5 | -76.4 | -73.71 | -87.26 | -78.43 | -73.71 | sampler schematic, CDAC load |
| sndr | >= 44 dB | - | 49.25 | 49.27 | 49 | 49.2 | 49.03 | 49 | 49.25 | 49.27 | model; its short runs: pair extracted, other blocks schematic |
| sndr_47 | >= 47 (stretch) dB | - | 49.25 | 49.27 | 49 | 49.2 | 49.03 | 49 | 49.25 | 49.27 | model; its short runs: pair extracted, other blocks schematic |
| cal_time_logic | <= 8 us | - | 1.866 |  |  |  |  | 1.866 | 1.866 | 1.866 | RTL (Icarus) |
| cal_time_cosim | <= 8 us | - | 1.5 |  |  |  |  | 1.5 | 1.5 | 1.5 | pair extracted, other blocks schematic, RTL in d_cosim; one mismatch sample |
| power | <= 0.8 mW | - | 0.3326 |  |  |  |  | 0.3326 | 0.3326 | 0.3326 | pair extracted, other blocks schematic |
| tone | >= 44 dB | - | 50.06 |  |  |  |  | 50.06 | 50.06 | 50.06 | pair extracted, other blocks schematic |
| agreement | <= 2 dB | - | 0.066 |  |  |  |  | 0.066 | 0.066 | 0.066 | pair extracted, other blocks schematic |
| trim_range | >= 50 mV | - | 25.68 | 16.78 | 23.7 | 26.25 | 32.07 | 16.78 | 25.68 | 32.07 | pair extracted |
| trim_step | <= 1.6 mV | - | 0.8389 | 0.5654 | 0.7705 | 0.8682 | 1.044 | 0.5654 | 0.8389 | 1.044 | pair extracted |
| conversion_time_25 | <= 27.5 (stretch) ns | - | 18.21 | 25.17 | 24.84 | 13.41 | 14.81 | 13.41 | 18.21 | 25.17 | pair extracted, other blocks schematic |
| logic_failures | <= 0 | - | 0 |  |  |  |  | 0 | 0 | 0 | RTL (Icarus) |
| flow_setup_slack | >= 0 ns | - | 5.359 |  |  |  |  | 5.359 | 5.359 | 5.359 | routed sky130hd gates |
| flow_hold_slack | >= 0 ns | - | 0.1617 |  |  |  |  | 0.1617 | 0.1617 | 0.1617 | routed sky130hd gates |
| flow_drc | <= 0 | - | 0 |  |  |  |  | 0 | 0 | 0 | routed sky130hd gates |
| conversions_done | >= 32 | - | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 | pair extracted, other blocks schematic |
| code_errors | <= 0 | - | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | pair extracted, other blocks schematic |
| full_scale | >= 1.2 Vpp | - | 1.224 | 1.235 | 1.234 | 1.213 | 1.212 | 1.212 | 1.224 | 1.235 | pair extracted, other blocks schematic |
| both_high | <= 0 ns | - | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | pair extracted |
| plate_difference | <= 50 uV | - | 6.109 | 14.68 | 8.652 | 17.72 | 7.772 | 6.109 | 6.109 | 17.72 | pair extracted, other blocks schematic |
| offset_drift | none (printed) mV | 10 | 0.5972 to 2.475 | 1.608 to 6.632 | 0.98 to 4.145 | 0.8501 to 4.145 | 0.7964 to 2.717 | 0.5972 | 1.307 | 6.632 | pair extracted |
| noise_estimate | none (printed) uV | - | 259 | 218.6 | 289.9 | 231.2 | 304.3 | 218.6 | 259 | 304.3 | pair extracted |
| cdac_dnl | <= 0.5 LSB | 10 | 0.01 to 0.041 | 0.008 to 0.039 | 0.009 to 0.0385 | 0.0105 to 0.043 | 0.0105 to 0.043 | 0.008 | 0.023 | 0.043 | CDAC schematic |
| device_stress | <= 1.98 V | - | 1.93 | 1.929 | 1.894 | 2.08 | 2.083 | 1.894 | 1.93 | 2.083 | sampler schematic, CDAC load |

<!-- tables.py: end -->

## The project's own figures

| figure | limit or rule | least | typical (tt) | greatest | where the worst is | run |
|---|---|---|---|---|---|---|
| sampler device stress (largest gate-source, gate-drain or drain-source voltage) | 1.98 V | 1.894 V (ss_hot) | 1.930 V | 2.083 V (ff_hot) | ff: the bootstrap switch's inverter overshoot at the clock edges; missed, three recorded attempts | CI run of 370c8a7, schematic sampler |
| full scale (256 LSB of the fitted line), 25 MS/s | >= 1.2 Vpp | 1.212 Vpp (ff_hot) | 1.224 Vpp | 1.235 Vpp (ss_cold) | ff_hot | same run, pair extracted |
| comparator input noise (.noise at the start of integration: an estimate) | budget 400 uV rms | 219 uV (ss_cold) | 259 uV | 304 uV (ff_hot) | ff_hot | same run, pair extracted |
| CDAC DNL of the ideal search with the measured step weights, 10 samples a corner | <= 0.5 LSB | 0.008 LSB | 0.023 LSB (median) | 0.043 LSB | ff | same run, CDAC schematic, mismatch |
| offset before trim (mean of codes 31 and 32), 10 samples a corner | printed | 2.45 mV | 8.56 mV (median) | 14.0 mV (ss_cold) | | same run, pair extracted, mismatch |
| offset drift: residual after a search at the corner's temperature, read at the other end of -40 to 100 C | printed; recalibration rule below | 0.60 mV | 1.31 mV (median) | 6.63 mV (ss_cold, -40 to 100 C) | | same run, pair extracted, mismatch |
| code_errors, conversions_done (25 MS/s, 32 conversions) | 0 wrong, 32 of 32 | 0, 32 | 0, 32 | 0, 32 | | same run |
| both_high (each comparator's own trip point +-10 uV) and plate_difference (cal, live tone) | 0 ns, 50 uV | 0 ns, 6.1 uV | 0 ns, 6.1 uV | 0 ns, 17.7 uV (ff_cold) | ff_cold | same run |
| pair_ready (the drawn pair alone, 0.1 mV above each comparator's own trip point) | 1.2 ns | 0.722 ns (ff_hot) | 0.906 ns | 1.389 ns (ss_cold) | ss_cold: missed (below) | same run, signoff/comppair.toml |
| co-simulation (tt, one mismatch sample, seed 7): known offsets, trims chosen, residuals with cal low | residuals within 1.2 mV | A -7.275 mV before, code 41, +0.057 mV after | B +4.406 mV before, code 26, -0.017 mV after | 36 conversions after release, all done, 0 wrong | | same run |
| calibration logic: cells, routed area, slack | flow rows | 225 cells, 52 flip-flops | 86.2 x 86.2 um die | setup +5.36 ns (slow), hold +0.16 ns (fast), 0 DRC markers | | same run, sky130hd |

### Recalibration rule (design review L1)
The trim's millivolts a code follow the input pair's overdrive, so a trim found at one temperature
drifts with the die's temperature: up to 6.63 mV from -40 to 100 C (ss_cold), 0.047 mV a degree at
worst. The worst residual right after a calibration is 1.03 mV (ff_cold) against the 1.2 mV limit,
which leaves 0.17 mV, about 3.6 C. Rule: pulse `recal` whenever the die temperature has moved by
3 C since the last calibration, or at a fixed interval short enough for the system's thermal
time constant; a recalibration takes 28 conversions (1.4 us), during which `code_valid` is 0.

## Power and figure of merit
Power from vdd and vref together at 1.8 V, 27 C, 20 MS/s with a full-scale near-Nyquist tone: 0.333 mW
(row power, limit 0.8 mW; CI run of 370c8a7, pair extracted, other blocks schematic). The calibration logic's
power is not in this figure (its gates switch on every clock; not simulated). With the transistor
tone's SNDR at tt (50.06 dB, 128 samples, M = 63, near Nyquist): ENOB = (50.06 - 1.76) / 6.02 = 8.02 bits,
Walden figure of merit P / (2^ENOB fs) = 0.333 mW / (260 x 20 MS/s) = 64 fJ a conversion step; Schreier
figure of merit SNDR + 10 log10(fs / 2 / P) = 50.06 + 104.8 = 154.8 dB. With the model's lowest SNDR at the worst corner
(49.00 dB, ss_hot): ENOB 7.85 bits.

## Layout
- Comparator pair (the drawn analog cell, layout/dunsar_comppair.tcl, Magic): 39.2 x 169.2 um,
  6638 um2, 146 devices, DRC (KLayout and Magic) and LVS clean (signoff/comppair.toml).
- Calibration logic (OpenROAD on sky130hd): 86.2 x 86.2 um die, 225 cells and 52 flip-flops after
  synthesis, 0 DRC markers (row flow_drc).
- The sampler, CDAC and SAR are schematics: not laid out, so the channel's total area is not given.

![comparator pair layout](comppair-layout.png)
![calibration logic, routed](digital-layout.png)

## Curves
Made by `docs/plots.py` from the run's folders (`make plots`), CI run of 370c8a7:

![transistor tone and model spectrum](tone-spectrum.png)
![SNDR at each corner](sndr-corners.png)
![trim transfer](trim-transfer.png)
![one conversion's decisions](decisions.png)

## Missed and open (signoff/pending)
- trim_range (at least 50 mV): 16.8 mV at ss_cold to 32.1 mV at ff_hot on the drawn pair. 63 steps of
  at most 1.6 mV reach +-50 mV only while the step lies within 1.587 to 1.6 mV; the step row (met, at
  most 1.04 mV) comes first and the capacitive trim's step moves with the corner. Four recorded
  attempts (design notes, comparator, section 5). The untrimmed offsets (at most 14.0 mV in 50
  samples) stay inside the reach, so residual_offset is met.
- device_stress (own row, 1.98 V): 2.083 V at ff_hot, three recorded attempts (design notes, bootstrap
  switch).
- Faults R4 and R7: the review's tests do not catch them (listed misses).
- pair_ready (own row, the architecture's clock-to-ready budget of 1.2 ns at 0.1 mV): 1.389 ns at
  ss_cold at 0.1 mV above each comparator's own trip point (tt 0.906, ff_hot 0.722 ns); earlier
  figures were measured at the drawn pair's 1.3 to 1.8 mV of layout offset (design review table,
  F2). No attempt at the circuit yet; the conversion rows, which judge the channel's real residues,
  are met (25.17 ns at ss_cold against 37.5 ns, and against the 27.5 ns of the 25 MS/s stretch).
- The crossed corners (run by hand, not signed off) were measured before F2 was mended: their
  clock-to-ready times are not at 0.1 mV; the sampler's stress exceeds 1.98 V at every 1.98 V crossing.
