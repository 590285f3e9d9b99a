# Clock switch bench time

## What failed

The switch bench ran 31 decks of 34 ns each, one per mismatch seed and one without mismatch, and took 15 to 17 minutes of CPU a corner against 5. It also stopped at its first deck, because that deck did not include `spice/clock_switch.sp`.

## Cause

Every deck held one switch and ran the whole select sequence at a step of 3 ps. One switch with its four flip-flops is about 150 devices, and ngspice spends almost all of its time in the device models, so the time grows with devices times steps.

## Fix

Each instance now draws its own threshold offsets, so one deck holds six switches, each with its own select time and its own offsets. The six decks (one without mismatch, seeds 1 to 5 with mismatch) give 34 cases, 30 of them with mismatch. Every copy in a deck shares the deck's PLL phase, so that the edges of all copies fall on the same time steps. The reference's first falling edge is placed 0.3 ns after reset, which brings the tile to the PLL at 4.9 ns and back to the reference at 14.5 ns, and every deck ends at 14.8 ns.

The step limit is 5 ps. At 8 ps the interpolated crossings read the pulses up to 1.2 % of the period too narrow, and at 10 ps ngspice aborted with "Timestep too small" at the PLL driver. A 5 ps limit reads within 0.15 % of a 2 ps run. The bench now takes about 280 s of CPU at tt and at ss.
