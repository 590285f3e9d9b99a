# Lock window: the clear edge did not reset the flag

## What failed

In `benches/lock_window.sp` at tt, `wide` came up high from the operating point and stayed high through every rising edge of `clear`, so every cycle of the ladder read as set. The flag's inner node `flagb` rose to only 0.04 V at each edge.

## Cause

The reset is a stack of two PMOS devices on `flagb`, gated by the complement of `clear` and by an RC copy of `clear`, so that it conducts only just after the rising edge. The copy had a time constant of 100 ps, while `clear` itself rises in about 100 ps through its driver. The copy had passed the PMOS threshold before the complement fell, and the stack of two 2-fin devices was barely stronger than the 1-fin keeper it fights.

## Fix

The RC copy now has a time constant of 300 ps (60 kohm and 5 fF) and the reset devices have 4 fins each. In the same deck `flagb` reaches the supply within 50 ps of the edge, and every set cycle of the ladder reads clear before the next reference edge.
