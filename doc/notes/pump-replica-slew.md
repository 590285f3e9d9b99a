# Pump: replica amplifier moved the up current during one-sided pulses

## What failed

Measured from the slope of charge against offset (one-sided pulses of 100 to 200 ps), I_up exceeded I_dn by 5 to 8 % at vctrl = 0.50 V, and at ss by 11 % where the amplifier also ran out of output range.

## Cause

The steered-away currents meet at `vdum`, which has only a few fF. During an up-only pulse the down sink empties it in tens of ps, the amplifier sees a large error and slews `vbp` down, so the up current grows during the pulse. At ss and 0.50 V the old 8-fin source needed `vbp` below the NMOS pair's common-source node. At 0.20 V and ss the main sink legs sat in triode behind their enable switch, so the amplifier's 18 mV offset showed as several percent.

## Fix

The amplifier's tails are 5 uA and the compensation capacitor 2 pF, which limits `vbp` to about 2.5 mV/ns. The source is 16 fins of lvt, so that `vbp` stays between 0.27 and 0.44 V. The main sink legs and the reference have no enable switch, and the down steering switches have 6 fins. This left a slow return after `hold`, about 100 ns for the amplifier to bring `vbp` back from the rail, until the amplifier was kept running in hold (`pump-hold-release.md`).
