# Bias: vmid and the output currents rose with temperature

## What failed

`vmid` must sit at 0.35 V within 15 mV at every corner and at the crossings with −40 and 125 °C, and I·R of each output must stay within ±10 %. The fit of the model bench put `vmid` at 0.322 V at the ss crossing with −40 °C and at 0.390 V at the ff crossing with 125 °C. At ss and −40 °C the pump gave 30.5 µA against the 33.3 µA that 40 µA over a `res_scale` of 1.2 gives, and the least loop bandwidth fell to 5.68 MHz.

The bias alone was then run at its operating point with its real loads: the pump's 7-fin input diode on `ib_pump`, its 4-fin amplifier diode on `ib_amp`, the oscillator's 1-fin header diode on `ib_vco` and nothing on `vmid`. Each process ran at its corner's supply, at −40, 25 and 125 °C, with `res_scale` at 0.8, 1.0 and 1.2. I·R of `ib_pump` is given against its value at tt, 25 °C and a `res_scale` of 1.0 (10.04 µA).

| Corner | Temp (°C) | vdd (V) | vmid (V) at res_scale 0.8, 1.0, 1.2 | I·R of ib_pump (%) at 0.8, 1.0, 1.2 | ib_vco (µA) at 1.0 | Supply (µA) at 1.0 |
|---|---|---|---|---|---|---|
| tt | −40 | 0.700 | 0.3335, 0.3310, 0.3291 | −4.5, −6.4, −7.7 | 8.90 | 161.7 |
| tt | 25 | 0.700 | 0.3512, 0.3505, 0.3495 | +1.9, +0.0, −1.4 | 9.40 | 178.5 |
| tt | 125 | 0.700 | 0.3718, 0.3747, 0.3755 | +9.9, +8.3, +6.9 | 10.02 | 202.9 |
| ss | −40 | 0.665 | 0.3250, 0.3241, 0.3221 | −3.7, −5.8, −7.5 | 8.70 | 159.7 |
| ss | 25 | 0.665 | 0.3354, 0.3397, 0.3404 | +1.4, +0.2, −1.1 | 9.01 | 174.8 |
| ss | 125 | 0.665 | 0.3426, 0.3541, 0.3590 | +5.8, +6.5, +5.9 | 9.26 | 194.6 |
| ff | −40 | 0.735 | 0.3416, 0.3404, 0.3399 | −4.6, −5.9, −6.8 | 9.02 | 165.5 |
| ff | 25 | 0.735 | 0.3618, 0.3608, 0.3604 | +1.8, +0.3, −0.7 | 9.56 | 182.6 |
| ff | 125 | 0.735 | 0.3903, 0.3906, 0.3907 | +11.2, +9.4, +8.1 | 10.33 | 209.5 |

`vmid` spanned 0.322 to 0.391 V and I·R of `ib_pump` −7.7 to +11.2 %.

## Cause

The CTAT share was not CTAT. NN8 took five core currents less V_GS/R2, so its own current rose from 2.2 µA at −40 °C to 11 µA at 125 °C at tt, and that rise held its V_GS near 0.31 V over the whole range. The output, one core current plus V_GS/R2, therefore kept the rise of its PTAT part, about 13 % from −40 to 125 °C.

A second effect sets the corners apart. The 20 nm PMOS mirrors copy the core's diode into drains that follow the supply, so at a fixed process `vmid` moves by about 0.45 mV per mV of supply (0.334 to 0.366 V at tt and 25 °C from 0.665 to 0.735 V). The slow corner, at 0.665 V, sat 11 mV low and the fast corner 10 mV high, and V_GS/R2 of an rvt device made up only part of that.

## Fix

The output now carries V_GS/R2 less about one core current. NP3 feeds eight core currents into NN8 and R2, and NP4 gives seven to `vbn`, from which NN9 takes NN8's current back. V_GS still rises with NN8's PTAT current, and the core current taken away cancels that rise. NN8 and NN9 are lvt devices of 4 fins, whose lower V_GS (0.29 V at tt) makes the threshold's shift between corners a larger share of V_GS/R2. The slow devices then raise the current by about as much as their low supply lowers it, and the fast ones the reverse. R2 is 19.1 kΩ, which puts `vmid` at 0.350 V at tt. The start-up leg and the core are unchanged.

| Device | Before | After |
|---|---|---|
| NP3 | 10 fins (5 core currents) | 16 fins (8 core currents) |
| NP4 | 12 fins (6 core currents) | 14 fins (7 core currents) |
| NN8, NN9 | rvt, 8 fins | lvt, 4 fins |
| R2 | 36 kΩ | 19.1 kΩ |

The same runs then gave the table below. `vmid` spans 0.339 to 0.361 V and I·R of `ib_pump` −8.8 to +5.3 %. At tt and 25 °C the outputs moved by less than 0.2 % (`ib_pump` 10.03 µA, `ib_amp` 9.91 µA, `ib_vco` 9.39 µA), and the bias draws 190 µA against 179 µA.

| Corner | Temp (°C) | vdd (V) | vmid (V) at res_scale 0.8, 1.0, 1.2 | I·R of ib_pump (%) at 0.8, 1.0, 1.2 | ib_vco (µA) at 1.0 | Supply (µA) at 1.0 |
|---|---|---|---|---|---|---|
| tt | −40 | 0.700 | 0.3499, 0.3465, 0.3436 | +1.7, −0.8, −2.5 | 9.40 | 177.4 |
| tt | 25 | 0.700 | 0.3539, 0.3501, 0.3461 | +3.1, +0.0, −2.4 | 9.39 | 189.8 |
| tt | 125 | 0.700 | 0.3570, 0.3512, 0.3446 | +3.9, −0.6, −4.3 | 9.24 | 208.2 |
| ss | −40 | 0.665 | 0.3447, 0.3453, 0.3437 | +4.4, +2.2, +0.4 | 9.33 | 177.9 |
| ss | 25 | 0.665 | 0.3440, 0.3476, 0.3472 | +5.3, +3.5, +1.6 | 9.24 | 189.7 |
| ss | 125 | 0.665 | 0.3392, 0.3445, 0.3439 | +4.3, +2.5, −0.1 | 8.98 | 205.6 |
| ff | −40 | 0.735 | 0.3502, 0.3464, 0.3438 | −1.4, −3.7, −5.3 | 9.22 | 177.5 |
| ff | 25 | 0.735 | 0.3544, 0.3483, 0.3434 | −0.7, −3.9, −6.5 | 9.15 | 189.1 |
| ff | 125 | 0.735 | 0.3608, 0.3506, 0.3420 | +0.3, −4.9, −8.8 | 9.01 | 208.1 |

The bias was started from all-zero nodes with the supply ramped by a tanh edge of 0.55 ns (10 to 90 %), and again of 55 ns, with the pump (trim 01, `vctrl` forced to 0.35 V) on `ib_pump` and `ib_amp` and the header diode on `ib_vco`. At tt, ss and ff, each with its own supply and passive scale, and at −40, 25 and 125 °C, `vmid` came within 0.1 mV and `ib_vco` within 1 % of the operating point by the end of the run (60 ns and 600 ns), in all 18 runs.

With the functions of `benches/fit.sh` at tt, `pump_currents` at 0.35 V and `header_operating_point` gave the following. The pump's currents and `vmid` are unchanged. The header's gate now moves by 23 mV from −40 to 125 °C against 6 mV before, because `ib_vco` no longer rises with temperature, and the ring's drift at a fixed code grows a little.

| Figure at tt | Before | After |
|---|---|---|
| Up and down current at 0.35 V (µA) | 41.70, 41.28 | 41.64, 41.22 |
| `vmid` (V) | 0.3505 | 0.3500 |
| Header gate at −40, 25 and 125 °C (V) | 0.2160, 0.2162, 0.2219 | 0.2107, 0.2164, 0.2333 |
| Ring in band 14 at 0.35 V, 25 to 125 °C (GHz) | 6.788 to 6.543 (−3.6 %) | 6.788 to 6.523 (−3.9 %) |
| Ring in band 46 at 0.35 V, ff, −40 to 60 °C (GHz) | 6.528 to 6.042 (−7.4 %) | 6.533 to 6.033 (−7.7 %) |

`pump_currents` at 0.35 V on the corners' crossings with −40 and 125 °C (each corner's own supply and passive scale) gave the pump's up current and `vmid` below. At the slow corner and −40 °C the pump now gives 32.7 µA against the 33.3 µA that the resistor spread asks for.

| Crossing | Up current before (µA) | vmid before (V) | Up current after (µA) | vmid after (V) |
|---|---|---|---|---|
| tt, −40 °C | 38.37 | 0.3309 | 40.38 | 0.3465 |
| tt, 125 °C | 46.17 | 0.3747 | 43.03 | 0.3511 |
| ss, −40 °C | 30.47 | 0.3221 | 32.74 | 0.3437 |
| ss, 125 °C | 36.03 | 0.3590 | 34.40 | 0.3439 |
| ff, −40 °C | 50.62 | 0.3416 | 52.03 | 0.3502 |
| ff, 125 °C | 60.95 | 0.3902 | 56.05 | 0.3608 |

The model bench was run once on this bias at the slow corner and −40 °C (`signoff sim signoff/portile.toml model --corner ss --at temp=-40`, one fit deck at a time, 747 s for the fit). It gave a least bandwidth of 8.15 MHz (N = 15, band 20), a greatest of 9.95 MHz, a least phase margin of 61.8 deg, a loop gain spread of 1.24 and a relock of 2.46 µs. The earlier 5.68 MHz came from an older commit with other blocks changed since, so the two runs do not isolate the bias. The jitter rows gave no value in this run. Three review cases failed: the supply steps of 10 and 100 ns, which stand as misses at the corners, and the slow supply ramp, which rides through at ss and 125 °C but here clears lock at 54 µs and relocks 2.32 µs later with the ring up to 24 % fast. No run of that case on the old bias at this crossing was made to compare.

## Limits

The balance between process and supply holds at the corners as they are paired. At a fixed process `vmid` still moves by about 0.38 mV per mV of supply, so ss at 0.735 V or ff at 0.665 V would leave the window (0.316 to 0.381 V over every pairing of process and supply). The cause is the output conductance of the 20 nm mirrors, which stacked devices or a cascode would reduce. The model bench at the other crossings, the pump bench and the oscillator's drift rows have not been rerun on this bias.

## Resized bias

The bias was later resized for matching (see the note Bias current under mismatch). Its CTAT share keeps the same form, and RD8 with R2 were set again for a flat `vmid`. The operating point with the same loads, each corner at its own supply and `res_scale`, gave:

| Corner | vmid (V) at −40, 25, 125 °C | ib_pump (µA) at −40, 25, 125 °C | vmid (V) at 25 °C, supply −35 and +35 mV |
|---|---|---|---|
| tt | 0.3494, 0.3501, 0.3494 | 10.03, 10.03, 9.95 | 0.3484, 0.3516 |
| ss | 0.3569, 0.3587, 0.3569 | 8.55, 8.58, 8.50 | 0.3563, 0.3603 |
| ff | 0.3451, 0.3459, 0.3471 | 12.37, 12.36, 12.33 | 0.3443, 0.3473 |

`vmid` spans 0.345 to 0.359 V and I·R of `ib_pump` −1.3 to +2.6 % against tt at 25 °C. The process now sets the corners apart more than the supply does. At `res_scale` 0.8 and 1.2 away from the corners' own values, `vmid` leaves the window (see the note Bias: vmid follows res_scale).
