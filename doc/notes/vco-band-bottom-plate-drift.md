# VCO band frequency drifted after each start

## What failed

After a start or a band change, the oscillator's frequency crept up for several nanoseconds. At ss, 125 C, code 0 and vctrl = 0.35 V it rose from 6.19 GHz over the first cycles to 6.80 GHz after 4 ns, while code 127 held its frequency from the first cycle. The bench measured its cycles early, so it read every band with an open capacitor up to about 10 % slow.

## Cause

The bottom plate of an open band capacitor had no DC path but its off switch. The operating point left it near 0 V, so the ring's swing drove it below ground, where the switch conducted backwards and pumped the plate upwards until the switch stayed off. The capacitor's share of the load changed while this went on.

## Fix

Each bottom plate is pulled to vdd by a resistor, scaled with its capacitor so that every R*C is 6.7 ns. An open switch then stays off over the whole swing, and the ring runs at its final frequency from the first cycle. The resistors draw about 14 µA from each ring node's bank with every bit set, and they leave the settled frequency unchanged (6.850 GHz at tt, code 12, 0.35 V, with and without them).
