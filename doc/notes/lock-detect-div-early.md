# Lock detector cleared lock when div ran early

## What failed

The logic bench held the phase error of a locked loop with a leak for 0.25 µs, with the wide window so that the flag rule could not clear lock. With `div` late by up to 1.44 ns lock was kept at N = 13 and N = 26. With `div` early, lock was cleared 0.149 µs after the swing began once `div` led by 0.66 ns or more at N = 26, and by 1.33 ns or more at N = 13. A swing to 0.55 ns early at N = 26 and to 1.11 ns early at N = 13 kept lock (tt table, `div` swing measured at the PFD).

## Cause

The lock detector counts `div` edges through a Gray counter that steps on the falling edge of `div`, one prescaler cycle after `div` rises (0.62 ns at N = 26, 1.23 ns at N = 13), and the reference samples it on its rising edge. When `div` leads the reference by more than that, the step moves across the sampling edge, one window counts 33 and the pair of windows no longer sums to 64, so lock is cleared. The reference monitor had the same clearance before its sampling point was moved (`doc/notes/ref-monitor-gap-in-lock.md`).

## Fix

None yet. The fractional mode keeps `div` lagging the reference, where the crossing has more than a nanosecond of margin. In integer mode a swing of this size clears lock and the loop relocks with the tile on the reference, which the bench accepts. Sampling the count on the reference's falling edge, or stepping it on the rising edge of `div`, would put the step 2 ns from the sample in lock at every N.
