# VCO tuning leg: the window's low end below every threshold

## What failed

With the tuning leg split between an slvt and an lvt device on `vctrl` (first attempt, `vco-tuning-leg-linearity.md`), the fitted model of the CI run of commit 9c4cd9c gave a least bandwidth of 2.92 MHz at tt, 3.98 MHz at ss and 2.40 MHz at ff against the 6 MHz of bandwidth_low, a phase margin of 35.4 deg at ff against 50 deg, and a loop gain spread of 3.8:1, 2.3:1 and 6.3:1 against the architecture's 2.0:1. The ring's gain in band 14, swept in 25 mV steps, ran from 0.32 of f per volt at 0.20 V to 0.94 at 0.35 V and 0.58 at 0.50 V at tt, and from 0.23 to 0.96 at ff (`fit-band-gain.md`).

## Cause

Every NMOS flavour of the kit is near or below its threshold at `vctrl` = 0.20 V, so a leg driven from `vctrl` adds little conductance per volt at the window's low end, most at its knee, and less again at the top, where the ring's frequency saturates against the footer's conductance. ff runs at −40 °C, where thresholds are highest, so its low end is the worst.

## Attempts

All runs below are `oscillator_sweep` of `benches/fit.sh` on band 14 in 25 mV steps from 0.20 to 0.50 V, with the prescaler, switch and tile as loads, in a scratch folder on the corner headers of the CI run of commit 9c4cd9c. The gain is given per step, at the low end, at its peak and at the top.

Second attempt: legs of more flavours, all on `vctrl`.

| Legs on `vctrl` (fins) | tt | ff |
|---|---|---|
| slvt 12, lvt 12 (first attempt) | 0.32, 0.94, 0.58 | 0.23, 0.96, 0.61 |
| slvt 24, rvt 12 | 0.53, 1.12, 0.68 | not run |
| slvt 12, lvt 12, sram 16 | 0.32, 1.01, 0.87 | not run |
| slvt 20, lvt 6, rvt 8, sram 12 | 0.47, 1.15, 0.85 | 0.35, 1.16, 0.91 |
| slvt 24, sram 16 | 0.52, 0.99, 0.77 | 0.41, 0.99, 0.80 |
| slvt 24, lvt 4, sram 20 | 0.54, 1.10, 0.85 | 0.42, 1.10, 0.89 |

An sram leg, which turns on last, holds the top of the window, but no leg on `vctrl` lifts the low end above about 0.42 at ff without raising the peak with it. The best left a spread of 2.4:1 at ff.

Third attempt: a copy of `vctrl` lifted by a PMOS source follower (`shift`), fed from the header's filtered gate, drives one leg that is well on at the window's low end and levels off as `shift` nears `vdd`, while legs on `vctrl` take over in the upper half. With a 0.1 pF capacitor on `shift` and 12 to 20 fins on it, the lifted leg dominated the footer over the whole window and the gain fell to 0.2 to 0.5. With 20 fF and 6 to 10 fins:

| Follower, lifted leg, legs on `vctrl` (fins) | tt | ss | ff |
|---|---|---|---|
| slvt 4, sram 8; slvt 12, sram 16 | 0.52, 0.75, 0.69 | 0.52, 0.74, 0.66 | 0.50, 0.77, 0.69 |
| slvt 4, rvt 6; slvt 12, sram 16 | 0.49, 0.68, 0.67 | 0.52, 0.68, 0.63 | 0.46, 0.67, 0.67 |
| lvt 4, sram 8; slvt 12, sram 16 | 0.54, 0.69, 0.65 | 0.54, 0.68, 0.63 | 0.51, 0.70, 0.65 |
| lvt 4, sram 10; slvt 10, sram 16 | 0.56, 0.66, 0.62 | 0.54, 0.65, 0.60 | 0.55, 0.67, 0.60 |

## Fix

The oscillator now has the follower (lvt, 4 fins, 20 µA from a 2-fin source on the header's gate, 20 fF on `shift`), an 11-fin sram leg on `shift`, and legs of 11 slvt and 18 sram fins on `vctrl`, scaled up from the last row so that the window's ±0.15 V holds close to the ±10 % fine range. Over every band of the fitted tables in 50 mV steps the gain is 0.62 to 0.73 of f per volt at tt, 0.61 to 0.71 at ss and 0.59 to 0.75 at ff; only the first 25 mV step above 0.20 V falls to about 0.55. `fit_corner` at the three corners on the scratch copy gave a loop gain spread of 1.23:1, 1.33:1 and 1.26:1.

With the gain about 0.7 of its old value, the filter's resistor rose from 6.2 to 9.0 kΩ and C2 fell from 0.53 to 0.36 pF, which keeps the third pole near 50 MHz. `model_rows` on the three scratch tables with these filter values gave 8.1 to 9.9 MHz at tt, 7.6 to 9.9 MHz at ss and 8.2 to 10.2 MHz at ff, and phase margins of at least 61.8 deg. The model bench at tt on the working tree (`make model`) then gave 8.18 to 9.92 MHz, 64.2 deg, a spread of 1.23:1, relock 2.46 µs and a jitter estimate of 1.38 ps, with the ring at −83.0 dBc/Hz at 1 MHz. In that estimate the follower and its source give 1.4 % of the ring's flicker variance and the lifted leg 8.6 %, while the fixed leg of the footer still gives 65 %.

## What it costs

- The follower draws 20 µA more, about 14 µW.
- The drift at a fixed code and `vctrl` grew: −3.94 MHz/K at tt against −2.67 before, and at ff at −40 °C a 100 K rise slows band 40 by 7.5 % against 5.6 % before, both beyond the 4 % that the fine range's budget gives drift. The model's 100 K ramps at tt ride through with `vctrl` moving from 0.360 to 0.456 V.
- `vmid` now pulls the filter through 9.0 kΩ, with a fitted time constant of 191 ns at tt against 154 ns before. After the sequencer's 150 reference cycles, a start 0.15 V away leaves about 6.5 mV at tt, which at the lower gain is 0.4 % of frequency, about what 2.4 mV was before. The wait is unchanged.
- Taken over the 100 K that the model's ramp covers, as the fit does since commit 1bf66ff, the drift in the CI run of that commit was −2.34 MHz/K at tt and −1.47 MHz/K at ss from 25 to 125 °C (3.6 % and 2.3 %), and −4.83 MHz/K at ff from −40 to 60 °C (7.4 %, against 4 %). With the 20 K slope at −40 °C (−7.19 MHz/K), the model's ff ramps in the CI run of commit 2d8b3c1 ran the loop out of the window even from the searched band; with the 100 K figure they ride through from it, `vctrl` rising from 0.358 to 0.478 V. Locked 1.6 % off the band's centre under the band override, the loop still runs out of the window at ff, clears lock and cannot relock in the overridden band, so the ff ramp cases stand as listed misses. The earlier tuning leg's higher gain near the window's top had let the same cases ride through at ff. The ring's drift at ff is the design item left.

