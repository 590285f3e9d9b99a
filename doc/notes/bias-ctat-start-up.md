# Bias: CTAT resistor on the core diode stalled start-up

## What failed

The first bias put R2 (V_GS/R2) straight across the diode NN1 of the beta multiplier. From all-zero nodes it settled at 0.1 to 2 uA with the start-up leg half on, or it oscillated, depending on R1 and R2 and on temperature.

## Cause

R2 takes most of the current from NN1, so NN1's transconductance drops below that of the degenerated NN2. The core's loop gain is then either below one at low current, which gives a stable false state, or above one at the operating point, which gives a relaxation oscillation against the start-up leg. A start-up leg that senses vgn or vbn cannot tell the false state from the real one.

## Fix

The core is now a plain beta multiplier, which has only the zero state and the operating point, and the start-up leg releases at about 0.25 V on vgn. The CTAT share is built outside the loop. NP7 feeds five times the core current into the diode NN9 with R2 across it, and NN10 subtracts what NN9 carries from six times the core current at vbn, which leaves PTAT plus V_GS/R2. I·R of the outputs now spans ±6 % from -40 to 125 C at tt, and the bias starts from all-zero nodes at tt, ss and ff.
