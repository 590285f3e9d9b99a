# Clock switch duty cycle under mismatch

The first sizing of the PLL path (2-fin gates, a 4-fin buffer and a 14-fin output stage) gave a narrowest pulse of 48.5 % at tt without mismatch, but 45.1 % with mismatch seed 1, where the high pulse fell to 70.9 ps. The row allows 45 % and the budget aims at 47 %.

The cause was the threshold offset of the small gates. A 30 mV offset on one device of the output stage moved the high pulse by 2 ps, and on one device of the PLL gate by 1 ps, which gave 1.5 ps rms in all. The output stage was also balanced for tt alone, so ss lost another 3.6 ps.

The PLL gate and the merge gate now have 3 fins, the buffer 6 and the output stage 23 PMOS and 20 NMOS fins. The rms error falls to about 1.2 ps, and the nominal skew of the switch stays between 0 and 1.7 ps at tt, ss and ff.
