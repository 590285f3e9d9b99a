# Fit: the pump's currents part with mismatch

## What failed

The fit's mismatch run gives each transistor of the pump a threshold offset with a sigma of vt_sigma over the root of its fins (30 mV at one fin) and measures the up and down currents at 0.35 V over seeds 1 to 8. The worst (up - down) / mean is +7.4 % at tt and +13.2 % at ss, both at seed 3, against the 5 % to which the currents must match over the window. The down current itself spread from 31.6 to 85.9 µA at tt with trim 01 (Review of the corners, U2), against ±10 % (3σ) of its trim value with the bias's own spread.

## Cause

At ss with seed 3, `vdum` settled 49 mV above vctrl, against less than 1 mV without mismatch. The replica amplifier makes the up current equal to the down current at `vdum`, not at vctrl, and its input pairs of two fins (about 21 mV sigma a device) let `vdum` stand off vctrl by tens of millivolts. The output conductance of the source and the sink then turns that offset into a current difference.

The down current is set by two mirrors in moderate inversion, the reference mirror NP1 and NP2 (7 and 8 fins, gm/I near 19 /V at tt) and the sink mirror from NN1 to the legs (2 fins a unit, gm/I near 13 /V). Their threshold offsets of 15 and 25 mV (σ of the difference) each move the current by a third.

## Fix

The amplifier's input pairs are 8 fins by 4 gates, its loads 8 fins by 8 gates and its tails 4 gates long, which keeps the seeds' (up − down)/mean within 3.2 % at tt. The reference mirror is 72 and 80 fins by 24 gates. The sink's unit is 6 fins by 3 gates, because longer stacks broke the match of the nominal pump over the window (see the note on long sink stacks), and the sink mirror now sets most of the remaining spread.

Fit pump deck at 0.35 V, trim 01, mismatch on the pump alone, eight seeds, σ from their standard deviation:

| Pump | Corner | Down current over seeds (µA) | Down current against nominal, σ and 3σ (%) | (up − down)/mean, mean, σ and 3σ (%) |
|---|---|---|---|---|
| before | tt | 31.6 to 85.9 | | worst +7.4 |
| before | ss | 27.9 to 62.1 | | worst +13.2 |
| sink 6 × 3, mirror 60 and 66 by 20, earlier bias | tt | 35.2 to 44.0 | 8.95, 26.8 | −1.24, 0.75, 2.24 |
| sink 24 × 12 with 50 fF on `vdum`, earlier bias | tt | 40.0 to 44.1 | 3.11, 9.32 | +0.76, 0.58, 1.74 |
| as drawn (sink 6 × 3, mirror 72 and 80 by 24) | tt | 38.8 to 48.1 | 7.47, 22.4 | −1.36, 1.41, 4.24 |

The nominal down current of the pump as drawn is 41.13 µA (pump bench at tt), and its seeds lie 7.3 % above it on average. The row with 50 fF on `vdum` shows what a sink of 288 fin-gates a unit gives, which the window's match did not allow. Only tt was run over seeds on the pump as drawn, and no run drew the bias and the pump together in the fit's deck.

## Status

Open. The pump alone spreads the down current by 22 % (3σ) at tt, against ±10 % with the bias's spread, and the up and down currents match within 4.2 % (3σ) about a mean of −1.4 %. A sink that keeps long stacks needs `vdum` held by a driven node.

## In the sign-off run of commit 6f3f7a3

The fit draws every device of the bias, PFD and pump over seeds 1 to 8. At 0.35 V with trim 01 the down current spreads as below, and the up and down currents match as given at each end of the window and the centre.

| Corner | Nominal down current (µA) | Seeds (µA) | 3σ of the down current over nominal (%) | 3σ of (up − down)/mean at 0.20, 0.35 and 0.50 V (%) |
|---|---|---|---|---|
| tt | 43.22 | 37.75 to 48.41 | 33.7 | 4.6, 2.9, 4.9 |
| ss | 36.03 | 32.21 to 39.42 | 27.5 | 5.5, 4.5, 10.1 |
| ff | 53.49 | 45.90 to 61.05 | 38.6 | 4.3, 2.7, 2.5 |

With the bias drawn too, the spread is larger than the pump alone gave at tt (22.4 %), and the seeds of lowest and highest current (5 and 6 at every corner) set the loop's bandwidth rows.

The pump bench of the same run, which draws the same devices over its own eight seeds, gives an untrimmed static offset of 3.10, 3.01 and 3.62 ps for the nominal die and 9.52, 12.65 and 8.11 ps for its worst seed at tt, ss and ff, so the worst seed at ss lies outside the ±10 ps that the transistor loop's lock rule allows.
