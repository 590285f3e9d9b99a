# Header filter settling at cold start

The header's gate is filtered by 1.06 MΩ and 0.43 pF, and the header device adds 37 to 51 fF of its own. An AC analysis of the oscillator with the bias gave the filter's pole at 0.224 MHz with the slow passives (scale 1.2) and at 0.485 MHz with the fast ones (scale 0.8), so the pole stays between 0.2 and 0.5 MHz at every corner.

A probe at tt with the slow passives started the header gate 0, 10 and 50 mV away from its settled value in three 10 ns transients. The ring moved 0.142 % per 10 mV. A power-up transient of 4 µs was started but not finished, so the settling time below is computed from the probe and the pole, not simulated. The gate starts at vdd, 0.49 V from its settled value, and after the 2 µs start-up wait it is within about 30 mV of it at the slow pole. That is about 0.4 % in frequency, well inside the band search's count resolution of 3 %.

An earlier filter capacitor of 0.5 pF put the pole at 0.187 MHz with slow passives, below the 0.2 MHz bound, and was cut to 0.43 pF.
