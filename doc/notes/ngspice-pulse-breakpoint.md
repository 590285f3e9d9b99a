# ngspice: time step too small at pulse edges

## What failed

Transients of the pump bench with the ref-to-div offset at ±5 ps aborted with "Timestep too small" (step 2.5e-24) at a falling edge of a clock source, naming a DC source's branch. The same run with other offsets passed. With `tmax` of 2 ps it failed at another edge.

## Cause

Not found. It follows the breakpoints of PULSE sources whose edges fall on non-round times, and it depends on `tmax`.

## Fix

The bench runs every transient with `tmax` of 1.7 ps, and the div pulse is 1.9 ns wide, so that its trailing edge does not sit next to the ref's. Every offset and corner then completes. Read the log for "tran simulation(s) aborted", because ngspice still exits with 0.
