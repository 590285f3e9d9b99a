# Loop judged while it was still settling

## What failed

The loop bench stopped its 400 ns run at a fixed time and judged lock and the static offset over the last 20 reference cycles. At ss the largest error of 8.7 ps and the offset of 7.2 ps lay within the ±10 ps window, but the loop's slow closed-loop pole, near 97 ns at ss, still decayed through those cycles. The offset was partly a tail.

## Cause

A phase step excites the pole that lies near the filter's zero, and an error in the preset `vctrl` excites it further. The old preset came from a straight line between 0.30 and 0.40 V on the whole PLL, so its error was not known.

## Fix

`loop_measure` now also needs the loop to have settled: the mean errors of the window's first and last ten cycles must agree within 1 ps, and the offset is the mean of the last ten. The bench corrects the preset `vctrl` by the measured gain from the frequency that the whole PLL gives at the interpolated point, which moved it by −0.5 to +2.4 mV across the corners in the runs of `doc/notes/loop-cpu-time.md`.
