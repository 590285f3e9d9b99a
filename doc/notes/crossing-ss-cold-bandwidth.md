# Loop bandwidth at the slow corner and -40 C

## What failed

The model bench at the crossing of the slow corner with -40 °C (ss transistors, 0.665 V, `res_scale` and `cap_scale` of 1.2) gave a least loop bandwidth of 5.68 MHz, under the 6 MHz of bandwidth_low. The run was `benches/crossings.sh --bench model --crossing ss_cold` on commit d60e114, with one fit deck at a time, in 781 s of CPU. The same fit put `vmid` at 0.322 V, 28 mV under its centre, as the earlier measurement in `signoff/pending` had it.

| Figure | ss at 125 °C | ss at −40 °C |
|---|---|---|
| Least bandwidth (MHz) | 7.61 | 5.68, at N = 17 in band 15 |
| Greatest bandwidth (MHz) | 9.91 | 9.53, at N = 26 in band 1 |
| Least phase margin (deg) | 61.8 | 62.5 |
| Spread of the loop gain | 1.33 | 1.73 |
| Relock from N = 26 to N = 13 (µs) | 2.59 | 2.59 |
| Pump's up and down currents at 0.35 V (µA) | | 30.5, 30.3 |
| `vmid` (V) | | 0.322 |

The figures at 125 °C are those of the CI run of commit 1bf66ff in the README.

## Cause

The least bandwidth lies where the loop locks low in the control window. N = 17 asks for 4.25 GHz, which band 15 reaches at about 0.21 V, and there the ring's gain is 2.4 GHz/V (4.23 GHz at 0.20 V and 4.35 GHz at 0.25 V), or 0.57 of f per volt. Band 1 near the same voltage gives 0.82 of f per volt. At −40 °C the thresholds are highest, so the tuning leg adds the least conductance per volt at the window's low end, as `vco-tuning-leg-shifted.md` found at ff. The pump's 30.5 µA then gives the least I·R·K/N of every lock point.

## Fix

The bias's CTAT share was resized so that its current stays flat over temperature (doc/notes/bias-vmid-temperature.md). `make crossings` on commit eaac5cd then gave a least bandwidth of 8.3 MHz and `vmid` of 0.344 V at this crossing (doc/crossings.md). Before that change no fix had been made. The bias's current is about 8 % low at −40 °C. `vmid`, which is that current through a resistor scaled with `res_scale`, is 0.322 V against 0.35 V, and the pump's 30.5 µA is 9 % under the 33.3 µA that 40 µA over a `res_scale` of 1.2 would give. A larger CTAT share in the bias would raise `vmid` and the pump's current together, and with them the least bandwidth. The other lever is the tuning leg's gain at the window's low end when cold. Any change must be checked with the model bench at this crossing as well as at tt, ss and ff.
