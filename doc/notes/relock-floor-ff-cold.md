# Model: the relock from the window's floor at ff

## What failed

The relock row is the worst of three relocks from N = 26 to N = 13: from the search's own lock, and from locks that have drifted to 0.20 V and to 0.495 V (doc/notes/relock-window-top.md). At ff, where the model bench runs at −40 °C and 0.735 V, the relock from 0.20 V did not lock at N = 13 within 7.5 µs, so the model printed no `relock_us` and the row went unmeasured (`signoff sim signoff/portile.toml model --corner ff`). The other two gave 2.320 and 2.464 µs.

## Cause

The case reaches the window's floor by speeding the whole ring up until the loop at N = 26 settles at 0.20 V. At ff and −40 °C the searched band 46 gives 6.539 GHz at 0.35 V and 5.898 GHz at 0.20 V, so the ring must run 10.2 % fast. The ring stays that fast for the relock, and the slowest band, 127, then gives 3.02 × 1.102 = 3.33 GHz at 0.20 V, above the 3.25 GHz of N = 13. No band can lock N = 13, so the search fails as it should. At tt and ss the slowest band sits far lower (1.81 and 1.10 GHz at −40 °C), and the same case relocks.

A ring 10 % fast at a fixed code is more than the die can drift: the search leaves `vctrl` within half a band step of `vmid` (at most 1.6 %), and the fine range keeps 4 % for drift over 100 K. The case therefore asks for more than the design's range at the fast, cold corner, while what it was added for, the pull of `vctrl` from the floor to `vmid` during the wait (hold time constant 40 ns at ff), is not what fails.

## Status

Open. The row stays in `signoff/pending` at ff. The case could reach the floor with a drift within the design's range and a code one step faster than the search's, which the logic's band register does not allow the bench to force today.
