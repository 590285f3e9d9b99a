# Fit: three points a band hid the oscillator's gain

## What failed

The model's table gave each band at 0.20, 0.35 and 0.50 V. In band 14 at tt these points give 4.2 GHz/V below 0.35 V and 5.3 GHz/V above it, and the model took about 4.8 GHz/V at the lock point, while the loop bench measured 5.93 GHz/V between 0.30 and 0.40 V on the oscillator with its loads. In band 14 the three points from the oscillator with its real loads agree within 0.1 % with the earlier table from the oscillator bench's stand-in loads, so neither the loads nor the header's start explains the difference.

## Cause

The curve is S-shaped, because the knees of the tuning leg's slvt and lvt devices straddle the window's centre. Band 14 at tt, measured in 25 mV steps, has a gain of 1.9 GHz/V at 0.21 V, 6.1 GHz/V at 0.36 V and 4.2 GHz/V at 0.49 V, or 0.32, 0.94 and 0.58 of f per volt, against the budget of 0.6 to 0.75 of f per volt.

| vctrl (V) | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 |
|---|---|---|---|---|---|---|---|
| Band 14 at tt (GHz) | 5.850 | 5.972 | 6.191 | 6.480 | 6.782 | 7.053 | 7.274 |

## Fix

`fit_corner` gives every band at seven levels from 0.20 to 0.50 V, and `fit_band` gives its band in 25 mV steps up to 50 mV either side of the loop's vctrl. The model's gain at band 14's lock point, 0.3525 V, is then 5.93 GHz/V, as the loop bench measured. The spread of the gain stays in the design. With this table, `model_rows` of the present working tree gives a bandwidth of 2.9 MHz at N = 23 in band 15, 9.3 MHz at most, and a loop gain spread of 3.8:1 against the budget of 2.0:1.

The S-shape itself was mended later by a lifted tuning leg (`vco-tuning-leg-shifted.md`).
