# Relock from the top of the control window

## What failed

The relock row is taken from locks at N = 26 at both ends of the control window. The first form of the case placed the lock with the band override and a ring scaled so that the search's band reached 6.5 GHz at the wanted `vctrl`. At tt the lock at 0.20 V worked, but the lock at 0.50 V failed calibration: `vctrl` ran to the rail during acquisition and lock did not follow within the 2 µs that the sequencer allows. Targets of 0.495, 0.49 and 0.48 V locked, while `vctrl` still touched 0.70 V on the way. A locked loop drifted slowly to exactly 0.500 V then crept up to 0.527 V within 2 µs.

## Cause

The model holds each band's frequency above its last measured point at 0.50 V, because nothing above the pump's window is measured. A loop that must settle at 0.50 V has no gain above its lock point. During acquisition the overshoot lands where the ring cannot run faster, so the phase error never closes. In lock the ripple spends part of each cycle above 0.50 V at the held frequency, so the loop pushes further up.

## Fix

The relock cases lock by the search, then drift the ring's scale in 1000 steps over 10 µs, about 0.01 % of frequency each, until `vctrl` settles at the window's floor of 0.20 V or at 0.495 V, 5 mV inside the top. Lock is held through the drift, and the relock then starts from there with the band search. With the committed tt table (hold time constant 191 ns) the relock from N = 26 to 13 took 2.464 µs from the search's own lock, 2.464 µs from 0.20 V and 2.592 µs from 0.495 V. In one run of the `model` bench at tt, whose fit also gave 191 ns, it took 2.336, 2.464 and 2.336 µs, so `relock_us` was 2.464 µs. The relock moves in steps of one lock window of 32 reference cycles (128 ns), so a residual offset after the `vmid` wait shows only when it costs a whole window. The other corners were not run. The floor case has since closed the loop on a faster code before its drift, so that the ring drifts at most 6.8 % (doc/notes/relock-floor-ff-cold.md).
