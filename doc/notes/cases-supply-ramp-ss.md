# Slow supply ramp hands the tile a fast clock at ss

## What failed

In the model bench at ss (the CI run of commit 00fec54), the case that ramps the PLL's supply at 1 mV/µs across the ±5 % band with the loop locked at N = 26 drove `vctrl` down to 0.001 V. The tile then received periods down to 122.7 ps, 20.5 % fast, and lock was cleared only 65.3 µs into the ramp, with 5 flagged reference cycles in all. At tt the same case rode through, and at ff its shortest period was 153.79 ps.

## Cause

The ramp moves the ring by the measured pushing of 14.2 GHz/V, about 1 GHz over the ramp, more than the fine range that the loop can take back at ss, so `vctrl` rails. Why the lock window's flag stays clear in nearly every cycle while the ring runs away has not been found yet. The model's PFD and lock window were not traced through this case.

## Fix

None yet. The architecture already requires supply moves beyond about ±13 mV to come as a voltage-scaling request, so a ramp across the whole band is outside its operating rules, but a slipping loop must still never keep lock. The case stays in `tb/model_cases.sh` as a listed miss, and the lock rules must be traced and mended.

With the lifted tuning leg and the retuned filter (`vco-tuning-leg-shifted.md`), in the CI run of commit 1bf66ff, the same case at ss rode through with `vctrl` down to 0.090 V, no flagged cycle, and a shortest tile period of 153.79 ps, 0.01 ps under the bench's 153.8 ps, so it stays a listed miss. The lock rules were not traced in that run either.

A model bench run at ss on the design of commit 39a1ed2 (`signoff sim signoff/portile.toml model --corner ss -j 1` with `fit_cores=1`, pushing 15.71 GHz/V) cleared lock 58.98 µs into the ramp and relocked 2.45 µs later, with 2 clears, `vctrl` down to 0.000 V and a shortest tile period of 153.64 ps, so the case fails again. The lock rules were not traced in that run.

## In the sign-off run of commit 6f3f7a3

At ss the ramp rode through without clearing lock, with `vctrl` down to 0.089 V and a shortest tile period of 153.80 ps, just under the 153.8 ps that the case judges. At ff it cleared lock at 35.19 µs and relocked 2.45 µs later, and the case fails there because the loop did not hold lock. At tt it passed.
