# SAR logic and sequencer: design notes

Cells: `dunsar_inv`, `dunsar_nand2`, `dunsar_nor2`, `dunsar_delay`, `dunsar_bitcell`, `dunsar_dff`
(xschem, `cells/`); level `spice/dunsar_sar.spice`.

## Design choices
- Bit cell: a cross-coupled NAND pair with a metastability filter (mutual exclusion). Each rail's
  node `x` is pulled down only while the other rail's node is high, and the hold path (own filtered
  output) runs through the same lock-out device, so a cell can hold one rail only. The filter output
  `f` rises only when the other node is a PMOS threshold above this one: `fp`, `fn` are never high
  together, also while the pair is metastable (R4). Measured: both rails driven high together for
  0.3 ns, tt, ss_cold, ff_cold: no output went high on either rail (the cell stayed empty).
- The sequencer steps on the bit cells' valid (after the filter), not on `rdy_a`/`rdy_b`; those two
  ports are kept as the architecture lists them and are not connected inside.
- Comparator clocks: window `w_k = g_k and wt_k`, `wt_k = not (valid_k or clr)`; `clk_a` is the OR of
  the odd windows, `clk_b` of the even ones. Gating the window with clr inside the bit cell keeps the
  comparators quiet while the delay chains fall back during clear.
- Delay unit (`dunsar_delay`): long-channel inverter plus inverter, rising edge 0.24 ns tt,
  0.30 ns ss_cold, 0.15 ns ff_cold (chain of four, loaded by the next unit). Fire delays: 4 units
  after decisions 1 and 2, 2 units after 3 to 8; clear: 2 units after the rising clk.

## Failures met
- **Scratch ideal comparator flipped small decisions** (scratch bench only, not the design). Symptom:
  at tt, 5 of 14 held inputs gave codes 1 LSB off; a decision at +0.97 mV came out negative. Cause:
  the stand-in comparator used an ngspice switch into a node with a clipped negative-resistance
  source; at the switch's turn-off the node jumped by about -0.3 and its clip let it run away.
  Fix: one smooth B-source current (track 10 ps while the clock is low, regenerate with
  `2 tanh(l) - l` while high). Afterwards 14 of 14 codes equal the ideal ones at tt and ss_cold.
- **First fire at the budget edge.** Symptom: sampling edge to first fire 1.00 ns at ss_cold
  (budget <= 1.0 ns) with one delay unit in the path. Cause: one delay unit (0.30 ns) plus six gates.
  Fix: out of cal the first fire follows the sampling edge through the gates only: 0.78 ns at
  ss_cold; in cal five delay units stay (1.24 ns at ff_cold, the shortest corner, >= 1 ns for R2).

## Open
- Scratch bench, ideal comparators and an ideal DAC: with the DAC settling at 0.05 ns, 14 of 14
  held inputs give the ideal code at tt and ss_cold, at 20 and 25 MS/s (conversion time 12.8 ns tt,
  18.0 ns ss_cold, with a stand-in comparator of 100/150 ps regeneration). With the whole DAC slowed
  to one 0.25 ns time constant (a pessimistic stand-in), 4 of 14 codes at tt came out 1 LSB from the
  ideal SAR's code (none more than 1 LSB from the input): the fire delays after decisions 3 to 8
  (2 units) assume the CDAC's small steps settle faster. To be checked on the real CDAC.
