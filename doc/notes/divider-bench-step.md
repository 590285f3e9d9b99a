# Divider bench aborted at a largest step above 7 ps

## What failed

While the step of the divider bench was chosen at ss, -40 C, 7.8 GHz, runs with a largest step of 9.2 ps or more stopped within the first 60 ps with "Timestep too small" at about 1e-23 s.
ngspice named the buffer's ring input `ring_p`, or the buffer's inner node `bufp` when the source drove the buffer without its resistor.
The same run passed at 6.4 ps and below.

A SIN source in place of the B source, Gear integration, a start from the operating point in place of `uic`, and 10 fF on `ring_p` all failed alike.
With breakpoints every 4 ps over the first 400 ps, the run passed them and stopped just after 400 ps, so the failure is not confined to the start.
The buffer on its own, with 1 fF loads, ran at 12.8 ps.

## Cause

Not found. The failure needs the divider behind the buffer. The buffer's keepers and the SCL latches' hold pairs are regenerative, and a large step can leave Newton without a solution there, which ngspice answers by cutting the step to its minimum.

## Fix

The bench runs every frequency at a fixed largest step of 6 ps, about 20 steps a cycle at 7.8 GHz and 51 at 3.25 GHz.
Against a step of 2.6 ps, a step of 6.4 ps moved the edges of `div` by 1.2 ps at the start and changed no period by more than 0.05 ps, which is far inside the half input cycle that the count allows and small against the modulus-control slack.

## Open at tt and ff, -40 C

At the 6 ps step the bench aborts again with "Timestep too small" at `ring_p`, at tt, -40 C in the 5.0 GHz run and at ff, -40 C in the first 3.25 GHz run.
The ring's edges there are 9.8 ps and shorter.
The same runs at tt, 125 C and ff, 125 C count every N to 9.6 GHz, with every seed right at 7.8 GHz.
No smaller step has been tried at these corners yet.
