# Bias bench: time step too small in the PMOS diode stack

## What failed

The first bias sized for matching had its core mirror as eight PMOS gates in series with a source resistor, and the kick pulled `pg` down. The supply-ramp transient of the bias bench aborted with "Timestep too small" at the source node of the mirror's diode (`sp1`), about 3 to 4 ns into a 5 ns ramp and near half the supply of a 1 µs ramp. A largest step of 0.1 ns passed, 0.2 ns passed for some seeds, and 0.3 ns or more failed for every seed. Trapezoidal damping (`xmu=0.4`), a shunt conductance and capacitance, a smaller `gmin`, `reltol=1e-4`, Gear integration and a PWL supply all still aborted. Without the kick the run passed and the bias stayed off.

## Cause

While the kick held `pg` down, the sense loop (kick, `pg`, the sense copy, NN4 and back) regulated the core current with the kick half on, and the inner nodes of the diode stack jumped between the rails of their neighbours at each step. The loop rang, and the diode stack's inner nodes, with 0.15 fF each, set the step.

## Fix

The kick now lifts `vgn` and leaves `pg` to the core, and the PMOS mirrors are four gates in series. The bench holds the largest step to 0.5 ns, and every seed passed at tt, ss and ff with both ramps. A largest step of 1 ns also passed at tt for every seed of the 5 ns ramp.
