# Oscillator bench: first code of each group ran fast

## What failed

At ss and 125 °C the oscillator bench gave a step of 5.37 % from code 0 to code 1 at `vctrl` = 0.20 V against 3.65 % at 0.50 V, and a step of 2.40 % from code 7 to code 8 against 3.37 %. Both codes 0 and 8 are the first code of a run, and the steps on either side of them disagreed between the two ends of the window by about 1 %, while the other steps agreed within about 0.2 %.

## Cause

Each run starts from set node voltages, and the footer's rail `bot` started at 0 V. Its 1 pF settles through the footer, which is weakest at ss and 0.20 V, with a time constant near 0.2 ns. A run of code 8 alone at ss, 125 °C and 0.20 V was still 1.4 % fast after 1.1 ns and settled at 4.740 GHz after about 2 ns, against the 4.808 GHz that the bench had taken after 0.8 ns.

## Fix

The run of each group now starts `bot` and the header's rail `top` at their mean over the window of the code just below the group, at the same end of the window, and waits seven of the settling time constants that the bench uses for band changes, scaled with the corner's capacitors (1.26 ns at ss and 0.20 V). From those levels the same run was 0.45 % fast after 0.8 ns and 0.1 % after 1.2 ns. The first group has no code below it, so its runs start from 0 V and wait eleven time constants.
