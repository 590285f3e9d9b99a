# VCO bench lost points at -40 C

## What failed

At ss and ff at -40 C, the oscillator bench reported "no oscillation" at scattered codes and control voltages, and a longer transient did not help. The ring was suspected of failing to start or of latching on its keepers.

## Cause

Every lost point was an aborted transient, not a stopped ring. At a failing point (ss, -40 C, code 64, vctrl = 0.35 V) the six ring nodes were in ordinary antiphase oscillation, with no common-mode or latched state, when ngspice stopped with "Timestep too small". With ngspice's debug output on, the Newton solution had turned to NaN, and every retry at a shorter step failed as well, down to 1e-23 s. The abort needs a long step and a cold device. At ss -40 C, code 64, 8 of 10 step sizes between 8 and 12 ps aborted, while steps of 2 to 6 ps at code 0 never did. The bench's clock-switch stand-in had two inverter outputs with no load at all, and removing them took the aborts at code 0 from 10 of 10 to none. The bench then read an aborted run as a stopped ring and retried with a step three times longer, which made the next abort more likely.

## Fix

The clock-switch stand-in now has the switch's 1-fin and 3-fin inputs, each output with its wire load. The bench recognises an aborted transient by its end time and repeats the point at half the step, and only a run that reaches its stop time without edges counts as no oscillation. The keepers stay at half the main inverter, because the ring starts at every code at every corner.
