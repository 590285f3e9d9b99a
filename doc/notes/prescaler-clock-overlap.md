# Prescaler miscounted on the oscillator's clocks

The first closed-loop deck at tt divided by 14 where N = 26 was set. The prescaler's output came every 2 to 4 input cycles instead of 4 or 5, although the divider had counted every N correctly in its own bench.

The cause was the oscillator's two clock buffers. Each buffer squared one ring node against a threshold near vdd/2, while the ring swings between its header and footer rails. Both `clk_p` and `clk_n` came out with 59 % duty, and both were high for 14 ps at each crossing. In that window the master and the slave SCL latches of each flip-flop track at once, and the state runs through. The divider bench drove `clk_p` and `clk_n` from ideal complementary sources, so it could not show this.

The fix is a pair of cross-coupled inverters between the two buffers' inner nodes (2 fins) and another between `clk_p` and `clk_n` (3 fins). They hold the two clocks complementary, and the overlap falls to 3 to 4 ps at tt. The closed-loop deck then divides by exactly 26. The buffers and their keepers now form their own cell, `vco_buffer`, which the oscillator instantiates and the divider bench drives from sources of the ring's swing and edges, so the bench's range includes the buffers' overlap.
