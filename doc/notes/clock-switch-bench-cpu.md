# Clock switch bench time

## What failed

The switch bench ran 31 decks of 34 ns each, one per mismatch seed and one without mismatch, and took 15 to 17 minutes of CPU a corner against 5. It also stopped at its first deck, because that deck did not include `spice/clock_switch.sp`.

## Cause

Every deck held one switch and ran the whole select sequence at a step of 3 ps. One switch with its four flip-flops is about 150 devices, and ngspice spends almost all of its time in the device models, so the time grows with devices times steps.

## Fix

Each instance now draws its own threshold offsets, so one deck holds several switches, each with its own select time and its own offsets. The nominal deck holds four copies without mismatch, and five decks with seeds 1 to 5 hold six copies each, which gives 30 cases with mismatch. Every copy in a deck shares the deck's PLL phase, so that the edges of all copies fall on the same time steps. The reference first falls 0.18 ns after reset, which brings the tile to the PLL at 4.7 ns and back to the reference at 12.3 ns. The nominal deck runs on to the reference's first pulse on the tile at 14.3 ns. The mismatch decks stop at 12.6 ns, once `on_ref` has risen and the tile has stayed low since its last PLL pulse. The reference gate then opens with the reference low, so the first reference pulse is the reference's own.

The step limit is 5 ps. At 8 ps the interpolated crossings read the pulses up to 1.2 % of the period too narrow, and at 10 ps ngspice aborted with "Timestep too small" at the PLL driver. A 5 ps limit reads within 0.15 % of a 2 ps run. The bench took 231 s of CPU at tt.
