# Pump bench: the first level of an oscillator sweep reads slow at ss and −40 °C

## What failed

The pump bench first measured the oscillator gain from a sweep of three levels 25 mV apart, each level measured over four periods, the first after 1 ns from the start nodes. At ss and −40 °C it gave 6.19 GHz/V in band 3 (6.77 GHz/V from an earlier sweep), and the single-level runs of the band search disagreed with the sweeps by about 2 %. The later levels of the two sweeps agreed with each other and gave 4.6 to 4.9 GHz/V.

## Cause

At ss and −40 °C the ring is still speeding up after its start from the set node voltages. Its period in band 3 at 0.31 V went from 161 ps at 0.9 ns to 150 ps at 1.7 ns and settled near 2.2 ns, so the sweep's first level read 1 to 2 % slow against the settled ring, and the gain's chord took that error whole. At tt and ff the first level agreed with the later ones.

## Fix

Every sweep in the pump bench now leads in with its first level once more, written with a trailing zero (0.350 ahead of 0.35) so that its figure has a name of its own, and that level's figure is not used. The band search's runs and the gain sweep then measure from about 2.3 ns. At ss and −40 °C the lead-in read 6.315 GHz and the same level measured after it 6.392 GHz, and the gain came out at 4.21 GHz/V in band 4 at 0.363 V, against 4.20, 4.24 and 4.30 GHz/V at tt, ss and ff.
