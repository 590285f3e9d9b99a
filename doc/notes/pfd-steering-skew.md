# PFD: inverter complements left the steering pairs open

## What failed

With `upb` and `dnb` taken straight from the flip-flop nodes and `up` and `dn` one inverter later, the charge per cycle near zero phase error had about half the slope found at 20 to 40 ps, and the static phase offset was 12.5 ps at tt.

## Cause

The complement of each pair switched about one inverter delay apart. On one edge of each pulse both steering switches of a pair were off for 10 to 15 ps. The PMOS source node then charged towards vdd, and the NMOS sink node fell to about 10 mV, and each dumped its charge into `vctrl` or the dummy node when the next switch closed.

## Fix

`upb` and `dnb` now pass through an always-on transmission gate whose delay matches the inverter that makes `up` and `dn`. The slope near zero is within 20 % of the far slope, and the static offset is 5 to 8 ps at the three corners. Skewing the drivers instead (fast on, slow off) did not help, because the switches sit near mid-rail and only conduct close to the rails.
