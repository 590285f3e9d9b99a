# Pump bench: the header's kick deck ran at the pump's sweep step

## What failed

In the CI run on a clean clone of commit 6415bd0 the pump bench at ff stopped with "fit: kick runs 37.7 steps a cycle at 2p", so `reference_spur` had no value at ff and the run ended SIGNOFF FAIL. tt and ss ran.

## Cause

The pump bench replaced the fit's `oscillator_step` with its own sweep step, which stood at 2 ps outside a sweep. The fit's header start (`header_start`) runs the ring at code 0 through `oscillator_run`, which took that 2 ps, and code 0 at ff runs near 13 GHz.

## Fix

The pump's step applies only while one of its sweeps runs, and every other oscillator deck takes the fit's step. `signoff sim signoff/portile.toml pump --corner ff` on the fixed tree gave −63.96 dBc, a worst static offset of 8.135 ps and 236 s of CPU. tt and ss were not run again, and no CI run has been made on the fix.
