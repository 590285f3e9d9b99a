# Loop: the operating points failed at ff

## What failed

The loop bench at ff on commit 44822e7 (`signoff sim signoff/portile.toml loop --corner ff`) stopped with "no operating point for the pump" before its loop runs. The deck `pump_start.sp` holds the bias, the pump and the oscillator with `vctrl` forced to the corrected value, 0.35709 V in that run. Gmin stepping, source stepping and the transient start all failed, and every node read `nan`.

With that fixed (commit 29a76e1), the settling run's own operating point failed in the same way at 0.357091 V, and the run aborted.

## Cause

Neither deck gave ngspice a start for every bistable or slow part, which at ff and −40 °C is the hazard that the fit's mismatch seeds met (`doc/notes/fit-seed-operating-point.md`). Whether the operating point is found then depends on small details. The pump's deck converged at 0.35701 V, and the settling deck, started for 10 ps only, converged at 0.35705 V, while both failed at the run's own `vctrl`. The runs at ff before had found both at their own `vctrl`. The shorter gain runs and preset of commit b16761e moved the corrected `vctrl` at ff onto a value that fails.

## Fix

The pump's deck now carries the bias's `.nodeset` from `bias_start.op`, the bias's own operating point at the corner that the bench finds first. The settling deck, which already set the bias's and the pump's nodes, now also sets the PFD's outputs, the lock window's flag and the bench's reference, clear and divider inverters at their levels at rest. Run by hand on the failed decks at 0.35709 V, both converged after dynamic gmin stepping, the pump's with the same 118 nodes.
