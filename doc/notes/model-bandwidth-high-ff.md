# Model: the greatest bandwidth at ff over 32 dies

## What failed

With the model's dies taken from 32 dies (commit 99f37a3), `fit_cores=3 signoff sim signoff/portile.toml model --corner ff` gave `bandwidth_max_mhz = 15.07` against the limit of 15 MHz, at N = 13 on the high die, seed 20. The CI run of commit 85ee17e gave 12.35 MHz on seed 6, the highest of eight seeds. The other rows hold at every corner, and the nominal die alone gives 10.85 MHz at ff.

## Cause

The loop's crossover follows the pump current, and the pump current follows the bias's output, whose mismatch is not yet within its budget. Over seeds 1 to 32 at trim 01 and 0.35 V the down current spreads as below, from the fit's operating points in the same runs.

| Corner | Nominal die (µA) | 3σ over 32 dies, share of nominal | Lowest die | Highest die |
|---|---|---|---|---|
| tt | 43.16 | 34.5 % | seed 12, −20.4 % | seed 20, +33.9 % |
| ss | 35.93 | 27.2 % | seed 12, −17.0 % | seed 20, +24.2 % |
| ff | 53.38 | 40.2 % | seed 12, −23.0 % | seed 20, +41.4 % |

The budget is ±10 % of the trim's current. Eight seeds reached only +13 % at ff, so they hid the miss. At ss the least bandwidth, 6.887 MHz on seed 12, is now within 0.9 MHz of its limit of 6 MHz.

## Fix

None in the fit or the model, which measure the dies as they are. The spread is the one that `pump_mismatch_budget` in `signoff/pending` records, and it goes with the bias's and the pump's resizing for the 32-die budget. The row has to be read again at ff once that lands.

## The die of the worst zero-charge phase

The offset die is now the die of the largest |up − down|/mean at the operating points, because only a transient gives the zero-charge phase. That choice does not find the die whose phase is worst. At tt it picks seed 20 (+1.64 %), whose zero-charge phase is 3.65 ps, and at ff seed 11 (2.84 ps). Seed 2, the old offset die, gave 9.606 ps at tt in the fit of commit 44025eb, whose decks the die subcircuits reproduce exactly (checked on seed 5). The static match at the operating points leaves out the PFD's own skew and the pump's switching charge, which set most of the phase. The loop rows do not read the phase, but the model's offset die no longer stands for the worst static offset. A transient of each of the 32 dies would cost about 25 CPU-seconds each at tt.
