# Reference monitor missed short gaps in lock

## What failed

The logic bench stopped the reference of a loop locked at N = 26 for 1 to 11 reference periods, from 16 start times spread over one reference period, with the tt table. With the monitor's single limit of nine quiet `div` cycles, 128 of the 176 runs missed. Every gap of 1 to 8 periods left the sticky lost-reference bit clear and handed the tile periods of 148.50 ps (8 periods) to 151.02 ps (1 period), against the 154 ps of the hand-back.

## Cause

In lock every `div` cycle holds exactly one reference edge. When one rising edge of the reference is missing, the `dn` pulse that the next `div` edge starts runs until the following reference edge, 4 ns later, and the PFD then pairs edges one cycle apart. The loop slips, slows the ring, and wins the phase back with the ring above 6.5 GHz. A gap shorter than nine periods never reached the monitor's limit, so the tile stayed on the PLL through the recovery.

## Fix

A `div`-domain copy of the sequencer's `locked` (a `sync_cell` on `div`) selects a limit of zero in lock, so the first `div` cycle without a reference edge trips the monitor. Before lock the limit stays at nine cycles.

The sampling point was moved at the same time. The reference count used to step on the reference's rising edge and was sampled on the falling edge of `div`, one prescaler cycle after `div` rises: 0.62 ns at N = 26 and 1.23 ns at N = 13, plus the phase error. Under a limit of zero, a `div` that ran early by more than that would have aliased into a false loss. A variant with the short limit and that sampling point was run on the logic bench. It passed the gaps, with `hold` 9.7 ns after the first missing edge, but a swing of `div` to 1.3 ns early in lock flagged a lost reference at N = 13 and at N = 26 with the reference present. The count now steps on the reference's falling edge and the monitor samples it on the rising edge of `div`, so in lock the sample lies 2 ns from the step in both directions at every N.

Cycle by cycle, with reference rises R(k), falls R(k) + 2 ns and `div` rises D(k) near R(k), the gap works out the same at N = 13 and N = 26, because `div`'s period equals the reference's in lock and the rising edge of `div` does not depend on the prescaler cycle:

| `div` edge | First flop takes | Second flop shows | Compare |
|---|---|---|---|
| D(j), R(j) missing | count after R(j−1)'s fall | previous count | differs |
| D(j+1) | same count, R(j)'s fall is missing | count after R(j−1)'s fall | differs |
| D(j+2) | count after R(j+1)'s fall | same count again | differs |
| D(j+3) | next count | next count | equal, `lost` rises |

`lost` therefore rises three `div` edges after the missing edge, about 12 ns plus the phase that the slip has built by then. The bench measured `hold` 13.6 to 13.7 ns after the first missing edge in every run, 4 ns later than the variant, which the gap cases tolerate.

A single missing edge made `lost` a pulse of one `div` cycle, whose edges lie close to the reference's, so the reference domain's synchronizer could miss it and leave the sticky bit clear. A trip in lock now holds `lost` until the copy of lock has fallen, at least three `div` cycles, because the trip resets the sequencer and so clears `locked`.

With the fix all 176 runs pass at tt: the bit is set after every gap, the loop relocks and hands the clock back 2.36 µs after the first missing edge, and the shortest tile period is 153.81 ps.

A locked loop whose `div` gains a whole cycle on the reference looks to the monitor like a missing edge. A ring pinned 3 % fast in lock trips the monitor and sets REF_LOST, while at 0.5 and 1 % the lock detector clears lock first.
