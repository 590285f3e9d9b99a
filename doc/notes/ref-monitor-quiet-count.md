# Reference monitor raised hold one cycle late

## What failed

The logic testbench stopped the reference at N = 13 with the loop locked. `hold` rose 50.4 ns after the stop, against the 50 ns that the design review asks for. At N = 26 it rose after 48.9 ns.

## Cause

The monitor compares the synchronized Gray count of reference edges with its copy from the previous `div` edge, so a new count is first seen as a change one edge after the synchronizer's output moves. The quiet counter then ran to eight and raised `lost` on the next edge, which is the tenth `div` cycle after the reference edge was visible, one more than the rule of more than eight quiet cycles. At N = 13 the ring also slows to about 0.9 of its frequency while the pump drives `vctrl` towards ground, which stretches each of those cycles.

## Fix

The quiet limit in `rtl/ref_monitor.sv` is seven, so `lost` rises on the ninth quiet cycle as the rule says. `hold` now rises 45.9 ns after the stop at N = 13 and 44.4 ns at N = 26. At the highest `div` rate of about 1.15 GHz nine cycles still last 7.8 ns, longer than a reference period and the synchronizer's two cycles, so a present reference is never flagged.
