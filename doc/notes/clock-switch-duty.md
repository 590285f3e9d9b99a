# Clock switch duty cycle under mismatch

The first sizing of the PLL path (2-fin gates, a 4-fin buffer and a 14-fin output stage) gave a narrowest pulse of 48.5 % at tt without mismatch, but 45.1 % with mismatch seed 1, where the high pulse fell to 70.9 ps. The row allows 45 % and the budget aims at 47 %.

The cause was the threshold offset of the small gates. A 30 mV offset on one device of the output stage moved the high pulse by 2 ps, and on one device of the PLL gate by 1 ps, which gave 1.5 ps rms in all. The output stage was also balanced for tt alone, so ss lost another 3.6 ps.

The PLL gate and the merge gate now have 3 fins, the buffer 6 and the output stage 23 PMOS and 20 NMOS fins. The rms error falls to about 1.2 ps, and the nominal skew of the switch stays between 0 and 1.7 ps at tt, ss and ff.

## Second sizing

With that sizing, the worst of 30 mismatch seeds gave 45.9 % at ss, and the bench with the oscillator's switch buffer (3 then 6 fins) as the PLL driver gave 45.5 %. The nominal high pulse was 5.2 ps longer than the low one at ss and 5.9 ps at tt. The driver makes 2 ps of that difference and the switch the rest. A sweep of one offset at a time over the twelve devices of the PLL path gave between 0.1 and 0.7 ps of duty error per sigma each, and 1.64 ps (1.06 % of the period) rms at ss.

Every device of the PLL path now has twice its fins: 6 in the PLL and merge gates, 12 in the buffer, and 38 PMOS and 48 NMOS fins in the output stage. The rms error falls to 0.99 ps at ss. The output stage's NMOS makes up for the slower falls of the stacked gates, which brings the high and low pulses to within 0.7, 2.3 and 1.5 ps of each other at tt, ss and ff in the switch bench without mismatch (its nominal narrowest pulses of 49.78, 49.24 and 49.50 % in the CI run of commit 056dc4b). With 3 fins, the stacked `en_pll` device of the PLL gate moves the duty by 2.6 ps between ss and ff, against 1.5 ps with 6, so it has 6 fins too.
