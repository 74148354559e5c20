# trim_range, attempt 2

## Why the row is out of reach
The row asks for at least ±50 mV of trim, and the trim_step row for a step of at most 1.6 mV. A 6-bit
trim has 63 steps, so ±50 mV holds only while every step lies within 1.587 to 1.6 mV. The trim is
capacitive, so its step follows the input pair's overdrive, and over the five corners the step
spreads by about 1.8 times (attempt 1, the first cut: 0.94 mV at ss_cold against 1.73 mV at ff_hot).
The binding residual_offset row caps the largest step, so the step row comes first, and the range
can only be made as wide as the step at ff_hot allows. At the smallest-step corner it then ends near
half of 50 mV.

## What was changed
Input pair 8/0.18 (was the first cut's), tail 8, and the fixed cap on each integration node cut to
4/0.3 to bring the step at ff_hot back under 1.6 mV (comparator, design notes section 3).

## Result
Trim bench on the schematic (`signoff sim signoff/dunsar.toml trim` at ss_cold and ff_hot):

| corner | range (mV) | step (mV) |
|---|---|---|
| ss_cold | 25.0 | 0.80 |
| ff_hot | 44.8 | 1.45 |

Only the two end corners were run for this attempt, since they bound the spread. The row is missed
at both, and the step row is met at both.
