# trim_range, attempt 4

## What was changed
The fixed cap on each integration node cut from 4/0.3 to 3.2/0.2, to spend the step's margin at
ff_hot (attempt 3) on range. This is the schematic as it stands.

## Result
Trim bench on the schematic (`signoff sim signoff/dunsar.toml trim`, each corner):

| corner | range (mV) | step (mV) |
|---|---|---|
| tt | 39.3 | 1.27 |
| ss_cold | 25.9 | 0.83 |
| ss_hot | 36.6 | 1.18 |
| ff_cold | 40.7 | 1.32 |
| ff_hot | 48.0 | 1.55 |

48.0 mV at ff_hot is the row's best figure. The range is missed at every corner, and the step row is
met with 3 % left at ff_hot.

The drawn pair gives less, because about 22 fF of wiring on each integration node dilutes the trim
units: 16.8 to 32.1 mV in the CI runs of the first drawn pair, and 21.1 mV at ss_cold to 37.0 mV at
ff_hot on the pair redrawn for regeneration (low-Vt latch, tail 12, no fixed caps). Every untrimmed
offset of the 50 mismatch samples lies inside that reach, so residual_offset is met.
