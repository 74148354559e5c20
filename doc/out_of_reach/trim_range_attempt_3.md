# trim_range, attempt 3

## What was changed
Input pair 10/0.2, chosen for the untrimmed offset (2 um2, W/L 50 keeps the current and the
overdrive; comparator, design notes section 4). Everything else as in attempt 2.

## Result
Trim bench on the schematic (`signoff sim signoff/dunsar.toml trim`, each corner):

| corner | range (mV) | step (mV) |
|---|---|---|
| tt | 36.1 | 1.16 |
| ss_cold | 23.9 | 0.77 |
| ss_hot | 33.8 | 1.08 |
| ff_cold | 37.3 | 1.20 |
| ff_hot | 44.0 | 1.42 |

The range is missed at every corner. The step is met at every corner, with 11 % left at ff_hot,
which attempt 4 spends on range.
