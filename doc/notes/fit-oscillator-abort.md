# Fit: an oscillator run aborted at a source breakpoint

## What failed

In the first run of `fit_corner` at tt, the oscillator deck of code 127, with vctrl stepped through seven levels over 25 ns at a step of 2 ps, stopped at 16 ns with "Timestep too small" at a step of 2.5e-24 s, naming the branch of the vctrl source. 16 ns was an edge of the reference's PULSE source. The same deck passed with a largest step of 1.7 or 1.9 ps, and failed again at 16 ns with the reference written as a PWL source of the same edges.

## Cause

Not found. The abort follows a breakpoint, where ngspice cuts its step to land on the edge and starts its integration again, as in the pump bench's earlier aborts at PULSE edges. Whether a deck passes depends on the step and on where the breakpoints fall, so a largest step that passes one deck gives no assurance for the next.

## Fix

Every source that moves in the fit's decks is a B source of time, which sets no breakpoint. A step is a sum of tanh edges of about 20 ps, and a clock is a tanh of a sine. The reference and the divider's output in the pump and lock window decks are built from the same tanh edges, because a reference from a sine moved the in-phase net charge from -0.28 to -0.44 fC, about 4 ps of phase, through the inverters that square both. The largest step stays at 2 ps in the oscillator and divider decks and 5 ps in the pump decks. No run of `fit_corner` or `fit_band` at tt or ss has aborted since.
