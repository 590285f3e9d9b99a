# Clock switch bench: time step too small at ff

## What failed

Two of the six decks of the switch bench aborted at ff with "Timestep too small" (step 6e-24 s), at 12.55 ns and at 4.51 ns, just after a falling edge of the reference. The log named a node of the PLL driver in one deck and `en_pll` in the other. tt and ss ran through, and the same deck with one copy of the switch instead of six ran through as well.

## Cause

Not found. Both aborts follow the falling edge of the reference, where the reference chains of all six copies switch at once. A 200 ohm resistor between the PLL clock's source and its driver, and a step limit of 4.9 ps instead of 5 ps, each moved an abort to another edge. The Gear method aborted at 29 ps.

## Fix

The PLL clock's source drives its buffer directly, and the decks set `cshunt=1e-17`, which puts 0.01 fF from every node to ground. The failing deck then ran through with 0.01 fF and with 0.1 fF. The smallest wire load in the switch is 0.15 fF, so the shunt moves no edge by a measurable amount.
