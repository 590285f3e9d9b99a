# Pump: hold gates the steering signals instead of switching the outputs

## What failed

With two hold switches of 12 fins in series with every output, the pump bench gave a current mismatch of 4.88, 1.55 and −8.37 % at `vctrl` = 0.20, 0.35 and 0.50 V at ss, against the window's 5 %.

## Cause

The series switch took the up source's headroom at the top of the window and the sink's at the bottom, as the note on the hold switches' headroom describes.

## Fix

The output and dummy switches now connect straight to `vctrl` and `vdum`. Each steering gate is driven through a pass gate of 2 fins that hold opens, and a 1-fin device then holds the output switches off and the dummy switches on, so both currents flow into `vdum` in hold while the sources and the amplifier keep running. A first try with a NAND or NOR on each steering gate moved the zero-charge phase at tt from 1.3 to −9.2 ps, because the up and down pulses then started through different stacks. The pass gates give every steering gate the same delay.

| Corner | Before, 0.20 / 0.35 / 0.50 V (%) | After (%) | Zero-charge phase before, after (ps) |
|---|---|---|---|
| tt | 1.55 / 1.08 / 2.10 | 1.44 / 1.21 / 2.26 | 1.30, 2.19 |
| ss | 4.88 / 1.55 / −8.37 | 4.15 / 1.59 / −1.22 | 0.66, 2.17 |
| ff | 1.39 / 1.73 / 2.21 | 1.43 / 1.90 / 2.26 | 2.26, 3.87 |
| ss, −40 °C | 0.29 / 0.76 / 2.09 | 0.40 / 0.87 / 2.20 | 1.01, 1.11 |

The hold deck of `benches/fit.sh` gives the same time constant as before (191.4 ns at tt, 283.9 ns at ss). In the release deck the first cycle after hold falls lies within 0.007 fC of the settled charge at tt (−0.060 against −0.053 fC) and within 0.003 fC at ss, against the bench's 0.1 fC.
