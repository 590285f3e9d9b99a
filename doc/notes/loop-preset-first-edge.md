# Loop: the shortened preset found no divider edge

## What failed

With the preset on the whole PLL cut from 8 ns to 5.5 ns, the loop bench at tt stopped with "freq_measure: fewer than two rising edges between 1e-09 s and 5.5e-09 s" before its loop runs.

## Cause

The bench took the divider's first edge from `freq_measure`, which needs two rising edges to give a frequency even when only the first edge is read. The divider is released at 3 ns and gives its first edge at about 3.25 ns, and its second comes 4 ns later.

## Fix

The bench reads the first rising edge of `div` after 1 ns from the preset's table with a crossing of half the supply. At tt it gave 3.2448 ns at 3 ps, against 3.2420 ns from `freq_measure` at 2 ps on commit 6e65e38.
