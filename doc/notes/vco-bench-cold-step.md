# Oscillator bench aborted at -40 °C with long steps

## What failed

The oscillator bench sets each run's step to a fiftieth of the fastest period in its group of codes, which reached 10.5 ps for the slowest codes at tt and 125 °C without trouble. At tt and -40 °C the run of codes 64 to 79 at `vctrl` = 0.20 V, at a step of 6.5 ps, stopped at 0.32 ns with "Timestep too small", naming node `b0`.

## Cause

Not found. The same deck aborted at steps of 6, 7, 8 and 10 ps and ran at 5 ps over its first 2 ns. The named node is only where the failure shows first: with `b0` to `b5` tied by voltage sources the next pin was named, and with all seven tied the bias's `pd`. Neither KLU, gear integration, a damped trapezoidal rule (`xmu` of 0.3 and 0.4), `itl4=100` nor `trtol=1` kept the run going. With the prescaler and the switch both taken out, the deck ran at 8 ps. With either one in, it aborted. Both are built of latches whose nodes carry 0.15 fF and switch within about 1 ps, so a long step leaves Newton a large jump at each of their edges, and the devices are sharpest at -40 °C.

## Fix

The bench keeps its step at 4 ps or less below 25 °C, and at 8 ps or less above, where runs at up to 10.5 ps at tt and 125 °C did not abort. At -40 °C the slowest groups then take 100 to 200 steps a cycle, and the runs take 60 to 120 s of CPU more than at 125 °C. No run of the six corner and temperature pairs aborted with these limits.
