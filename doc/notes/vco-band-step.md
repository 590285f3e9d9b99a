# Band steps above the search residual at ss

## What failed

The band search leaves the loop a residual of up to one band step, and the architecture gives that residual 3.2 % of the ±10 % fine range (Budgets). The oscillator bench at ss (`signoff sim signoff/portile.toml vco --corner ss -j 1`, on the design of commit 39a1ed2, 1236 s of CPU for both temperatures on a loaded machine) printed a largest step between adjacent bands of 4.105 % at −40 °C and 4.125 % at 125 °C (`step_max_pct`). Both are the carry from code 3 to code 4 at `vctrl` = 0.20 V. The bench takes its steps over the adjacent pairs whose bands reach into 3.25 to 6.5 GHz, and 6.5 GHz lies in band 4 at −40 °C and band 2 at 125 °C (`code_6g5`), so the largest steps fall where the loop runs at 6.5 GHz.

The steps at the fast end of the bank, from the bench's tuning tables, at 0.20 V and 0.50 V:

| Codes | −40 °C, 0.20 V (%) | −40 °C, 0.50 V (%) | 125 °C, 0.20 V (%) | 125 °C, 0.50 V (%) |
|---|---|---|---|---|
| 0 to 1 | 3.60 | 3.52 | 3.49 | 3.39 |
| 1 to 2 | 3.96 | 3.87 | 3.90 | 3.78 |
| 2 to 3 | 3.31 | 3.26 | 3.14 | 3.12 |
| 3 to 4 | 4.10 | 4.01 | 4.12 | 3.98 |
| 4 to 5 | 3.13 | 3.07 | 3.05 | 3.03 |
| 5 to 6 | 3.31 | 3.30 | 3.17 | 3.14 |
| 6 to 7 | 3.19 | 2.89 | 3.19 | 2.86 |
| 7 to 8 | 3.70 | 3.90 | 3.61 | 3.83 |

The same runs gave a least overlap of 17.9 % and 17.0 % (code 3), a gain of 0.68 and 0.65 of f per volt at the band nearest 6.5 GHz, and a highest frequency of 8.20 and 7.54 GHz. No run at tt or ff was made for this note.

## Cause

The carries (1 to 2, 3 to 4, 7 to 8) are the largest steps, so bits 1, 2 and 3 weigh more than their binary share of bit 0. Even the single-unit steps near the top of the bank (3.5 to 3.6 % from code 0 to 1) exceed 3.2 %, because a unit is the largest share of the ring's capacitance where the fewest bits are set.

## Fix

None yet. Trimming the bit weights would bring the carries down to the unit steps, but not below 3.2 % at the fast end, which needs a smaller unit there or a budget that allows 4.1 % of residual within the fine range.
