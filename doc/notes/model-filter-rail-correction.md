# Gap cases: vctrl jumped from ground to the supply

## What failed

The logic bench's new gap cases (the testbench of commit f0cbe6f built on the model of commit eefa4f0, `build/tb/obj/logic_bench model/params/tt.txt reference_gaps`) missed 30 of 1056 runs, all at N = 26 with gaps of one and two periods, at every duty. Each miss was the third gap of a chain, where the searches had moved the lock to band 15 at 0.311 V, and the tile saw a period of 135.96 ps 10.3 ns after the first missing edge, before `hold` rose.

## Cause

The reference stopped high, so the rising edge of `div` that followed the missing fall started a `dn` pulse with no reference edge to end it. The pump held `vctrl` at ground for about 8 ns. When the reference returned and the PFD reset, the model added the pump's zero-charge correction (−0.13 fC, −0.35 mV on C2) to a `vctrl` already at 0 V, which left it just below ground with no current flowing. The filter then looked for the rail that `vctrl` had crossed from the sign of the pump's current, took zero as positive, and put `vctrl` on the 0.70 V supply. The ring ran at 7.36 GHz, the top of its band, for a few cycles. The transistor loop has no such step, because its correction is charge on a node that the pump already holds at ground.

## Fix

`Filter::advanced` takes the rail from the side on which `vctrl` left the window, not from the current's sign. A model test puts `vctrl` 0.5 mV below ground with no current and checks that it comes back from ground. With the fix all 1056 gap runs pass, and the shortest tile period through the gaps and their relocks is 153.82 ps.
