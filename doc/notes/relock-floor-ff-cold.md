# Model: the relock from the window's floor at ff

## What failed

The relock row is the worst of three relocks from N = 26 to N = 13: from the search's own lock, and from locks that have drifted to 0.20 V and to 0.495 V (doc/notes/relock-window-top.md). At ff, where the model bench runs at −40 °C and 0.735 V, the relock from 0.20 V did not lock at N = 13 within 7.5 µs, so the model printed no `relock_us` and the row went unmeasured (`signoff sim signoff/portile.toml model --corner ff`). The other two gave 2.320 and 2.464 µs.

## Cause

The case reached the window's floor by speeding the whole ring up until the loop at N = 26 settled at 0.20 V. At ff and −40 °C the searched band 46 gives 6.539 GHz at 0.35 V and 5.898 GHz at 0.20 V, so the ring had to run 10.2 % fast. The ring stayed that fast for the relock, and the slowest band, 127, then gave 3.02 × 1.102 = 3.33 GHz at 0.20 V, above the 3.25 GHz of N = 13. No band could lock N = 13, so the search failed as it should. At tt and ss the slowest band sits far lower (1.81 and 1.10 GHz at −40 °C), and the same case relocked.

A ring 10 % fast at a fixed code is more than the die can drift. The search leaves `vctrl` within half a band step of `vmid` (at most 1.6 %), and the fine range keeps 4 % for drift over 100 K. The case therefore asked for more than the design's range at the fast, cold corner. What it was added for, the pull of `vctrl` from the floor to `vmid` during the wait, was not what failed.

## Fix

The floor case now closes the loop at N = 26 on a faster code, so that the ring has only a drift within the budget left to reach 0.20 V. The search runs at N = 26 as in every start. When `hold` falls, the bench writes into the band search's code register the fewest codes faster than the search's for which the ring's remaining drift to 0.20 V is within the budget. The write goes through the Verilated model's port (`Bench::force_band` in `tb/harness.hpp`), a path that only the bench has. The product RTL gains no switch, and the band override stays off. The loop acquires on that code from `vmid` and settles between 0.27 and 0.29 V. The ring's scale then moves in the same 1000 steps over 10 µs as before, until `vctrl` settles at 0.20 V. The write of N = 13 runs the band search as every write of N does.

The budget is 6.8 %. It is the sum of the two shares of the fine range that a locked loop may drift through, which are 4 % over 100 K and 2.8 % for a slow supply drift of 13 mV. The search residual, the third share, is what the written code stands for. A first form of the change allowed only the 4 % of temperature. It passed at tt and ff, but at ss and 125 °C the search ends on code 2 and even code 0 leaves 4.47 %, so its own check of the drift failed there.

The code at N = 26 takes no part in the relock, because the search starts again from code 64. What the relock sees is `vctrl` at the floor and the ring's speed. The hold still has 150 mV to pull back to `vmid` during the wait, which is what U5 asks the case to show. The fewest codes leave the ring as fast as the budget allows, the harder side for N = 13. At ff that drift is towards a ring faster than the corner's own at −40 °C and 0.735 V, so it stands for the budget rather than for a temperature or supply that the die can reach. The case checks that the drift is within the budget, that the register holds the written code in lock, and that lock holds through the drift. The 0.495 V case and the search's own lock are unchanged.

## Results

Each figure below comes from `bash tb/model_cases.sh` on commit 6fd1952 with one table per corner. The tt table is the committed `model/params/tt.txt`. The ss and ff tables come from `signoff sim signoff/portile.toml model --corner ss` and `--corner ff` on the tree before the change, whose fit does not depend on the cases.

| Corner | Hold time constant | Searched code, written code, drift | From the search's lock | From 0.20 V | From 0.495 V | `relock_us` |
|---|---|---|---|---|---|---|
| tt, 0.70 V, 25 °C | 65.6 ns | 16, 14, +5.67 % | 2.592 µs | 2.464 µs | 2.592 µs | 2.592 µs |
| ss, 0.665 V, 125 °C | 99.0 ns | 2, 0, +4.47 % | 2.592 µs | 2.336 µs | 2.464 µs | 2.592 µs |
| ff, 0.735 V, −40 °C | 40.1 ns | 48, 43, +6.24 % | 2.320 µs | 2.320 µs | 2.464 µs | 2.464 µs |

At ff the relock from 0.20 V locks N = 13 on band 127 at 0.219 V, because band 127 gives 3.02 × 1.0624 = 3.21 GHz at 0.20 V. The search at N = 26 in the case ended on code 48, two codes slower than the fit's 46, which is within the count's resolution of one in 32. The relock moves in steps of one lock window of 32 reference cycles (128 ns), so the relock from 0.20 V is no slower than the search's own once the wait leaves no offset that costs a window. With the first form's 4 % the figures at ff were the same (code 41, +3.85 %).

At tt and ff the other review cases gave the same verdicts as in the runs before the change. No run at ss was made before it. A run of `signoff sim signoff/portile.toml model --corner ff` on commit 6fd1952 fitted a table equal to the earlier one value for value, printed the same three relock times, and met the `relock` row at 2.464 µs.

## Status

The row is measured at every corner, and the relock at ff no longer stands in `signoff/pending`.
