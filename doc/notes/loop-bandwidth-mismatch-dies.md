# Loop: bandwidth and phase margin over the mismatch dies

## What failed

Once the model took its loop rows over the nominal die and the fit's mismatch dies, the rows missed at tt. Two runs of the model bench at tt were made (signoff sim of the bench `model`).

| Run | Lowest die | Highest die | Bandwidth over the dies (MHz) | Least phase margin |
|---|---|---|---|---|
| Bias before its matching, pump with its hold on the filter's capacitor | seed 7, 0.83 µA down at 0.35 V | seed 8, 52.2 µA | 0.50 to 13.02 | 19.9° (seed 7) |
| Bias sized for matching, same pump | seed 8, 15.5 µA | seed 2, 74.0 µA | 3.33 to 16.87 | 54.9° (seed 2) |

The nominal die alone gave 8.35 to 10.04 MHz and 64.1° in the first run. The second run stopped in the fit at the header's decay (`fit-header-decay.md`), so its rows come from `model_rows` on a table with that run's pump, PFD, filter and dies and the first run's header, pushing, drift and band curves.

## Cause

The bandwidth follows the pump's current, and the current spreads far more over the seeds than over the corners. In the first run the bias of seed 7 sat in its zero-current state. In the second the bias holds, and the pump's own reference mirrors and legs still spread the current from 0.37 to 1.8 times its nominal 41 µA.

## Fix

None yet in the loop. The pump's reference mirrors, legs and replica amplifier must be sized for ±10 % of current and 5 % of up-down match (3σ), which the rows over the dies will show.
