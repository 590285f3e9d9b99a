# Loop bench: repeated times in the ten-cycle table

## What failed

In the CI run of commit e74fb74 the loop bench at ff stopped with `correction_measure: late.txt:10578: time does not increase`. The ten-cycle run on transistors had finished without an error, and every other corner passed.

## Cause

At the reference's rising edge 31.18 ns into the run, a breakpoint of its PULSE source, ngspice cut the step to about 1e-20 s and doubled it back over a dozen points. The times were distinct, but `wrdata` printed them with the ten digits that the run's `.spiceinit` sets, so nine rows showed 3.1181400000e-08. The ring's new switch buffer moved the edges of that run, and so where the steps fell.

## Fix

The closed run and the settling run set `numdgt` to 17 before `wrdata`, which prints every time in full. The table of that run, printed again so, has no repeated time, and `correction_measure` reads it: 26 counts in every cycle, a first error of 14.10 ps, a last of −1.34 ps and a correction of the right sign. The table readers still refuse a time that does not increase.
