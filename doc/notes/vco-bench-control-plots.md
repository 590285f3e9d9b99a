# VCO bench lost its results after a transient

## What failed

The oscillator bench computed the band that holds 6.5 GHz after the sweep, then ran one more transient at vctrl = 0 V. The division that followed failed with "RHS invalid", and vctrl0_ratio came out as 0.

## Cause

In an ngspice control block, `let` creates a vector in the current plot. Each `tran` makes a new plot current, so vectors first created after a transient are no longer visible after the next one. Vectors created before the first analysis live in the constant plot and stay visible.

## Fix

The bench creates every result vector and loop variable before its first transient. Later `let` lines then assign to those vectors, which outlive every transient.
