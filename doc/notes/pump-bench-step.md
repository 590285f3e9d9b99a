# Pump bench: larger steps abort the ladder and misread the ripple

## What failed

While the pump bench was cut to its CPU share, its decks were tried at larger steps on the nominal die at tt (band 16, `vctrl` 0.3574 V).

- The ladder deck with a largest step of 10 ps in place of 5 ps aborted with "Timestep too small" at 9.03 ns, at node `pd`, on the third divider edge.
- The ripple deck with a largest step of 5 ps in place of 2 ps ran, but read the 250 MHz amplitude of `vctrl` as 2.99 µV, against 26.76 µV at 2 ps and 28.08 µV at 1 ps.

## Cause

The reference and divider edges are smooth sources, which set no breakpoints, so the step only shrinks at an edge once the truncation error is seen. At 10 ps the step meets an edge too late for ngspice to recover. The ripple's fundamental is a small remainder of the up and down pulses, which cancel in charge, so it depends on how each pulse's shape is resolved. At 2 ps the amplitude is still 5 % (0.4 dB) from the 1 ps run.

## Fix

Both steps were kept: 5 ps for the ladder and 2 ps for the ripple. The bench's CPU was cut elsewhere (see the note CPU time of the pump bench).
