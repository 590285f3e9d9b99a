# Fit: the pump's currents part with mismatch

## What failed

The fit's mismatch run gives each transistor of the pump a threshold offset with a sigma of vt_sigma over the root of its fins (30 mV at one fin) and measures the up and down currents at 0.35 V over seeds 1 to 8. The worst (up - down) / mean is +7.4 % at tt and +13.2 % at ss, both at seed 3, against the 5 % to which the currents must match over the window.

## Cause

At ss with seed 3, `vdum` settled 49 mV above vctrl, against less than 1 mV without mismatch. The replica amplifier makes the up current equal to the down current at `vdum`, not at vctrl, and its input pairs of two fins (about 21 mV sigma a device) let `vdum` stand off vctrl by tens of millivolts. The output conductance of the source and the sink then turns that offset into a current difference. A split of the offset between the amplifier and the current sources was not simulated with the same draws, because ngspice draws the offsets in netlist order.

## Fix

Not made in the pump. The offset of a pair falls as the root of its fins, so input pairs of eight fins would halve it. The model takes the worst seed's mismatch as `pump_mismatch_worst`.
