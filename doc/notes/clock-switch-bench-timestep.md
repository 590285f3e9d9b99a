# Clock switch bench: time step too small at ff

## What failed

Two of the six decks of the switch bench aborted at ff with "Timestep too small" (step 6e-24 s), at 12.55 ns and at 4.51 ns, just after a falling edge of the reference. The log named a node of the PLL driver in one deck and `en_pll` in the other. tt and ss ran through, and the same deck with one copy of the switch instead of six ran through as well.

## Cause

Not found. Both aborts follow the falling edge of the reference, where the reference chains of all six copies switch at once. A 200 ohm resistor between the PLL clock's source and its driver, and a step limit of 4.9 ps instead of 5 ps, each moved an abort to another edge. The Gear method aborted at 29 ps.

## Fix

The PLL clock's source drives its buffer directly, the supply ramps up from 0 V over the first 0.1 ns instead of starting at full supply from nodes at 0 V (which aborted at 29 ps in one deck), and the decks set `cshunt=1e-17`, which puts 0.01 fF from every node to ground. One deck at ff still aborted at 4.31 ns, at the release of the PLL chain's reset, and ran through with the Gear method or with the trapezoidal rule damped by `xmu=0.4`. The two read the narrowest pulses up to 0.4 % of the period apart. The bench uses `xmu=0.4`. On that deck it read the six narrowest pulses 0.3 to 0.6 % of the period narrower than the same deck at a 2 ps step, so its figures err on the low side.
