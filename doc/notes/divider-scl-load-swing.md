# SCL latch loads too strong for the clock-set current

The first prescaler, with four-fin triode PMOS loads on each latch output, did not divide at ss, 125 C, 9.6 GHz.
Every latch output sat between 0.5 and 0.6 V with a swing under 0.2 V.

The latch has no tail source, so the rail clock and the input pair set its current, about 100 uA.
Four slvt fins in triode are near 2 kOhm, so the track pair's gain was about 1.5 and the hold pair could not regenerate.

The loads were cut to one fin each.
The swing is now 0.13 V to vdd, and the prescaler divides by 4 and by 5 from 9.6 to 16 GHz at tt, ss 125 C and ss -40 C with the bench's clock buffers.
