# Loop: the model's agreement scored the settling run's start

## What failed

The model's agreement with the settling run grew from 1.2 to 5.1 % to 10.4 to 12.3 % across the corners, while the model itself changed it by only about 2.4 %. At tt the loop bench on commit 6e65e38 (`signoff sim signoff/portile.toml loop --corner tt`) read 10.634 %, with the model's first error at −209.98 ps.

## Cause

The settling run started with `uic` from `vctrl`, `zero`, `vbp` and the bias, but not from the pump's own stacks and dummy branch, so `vctrl` drifted by −0.26 mV at tt and −0.54 mV at ff over the first cycle. The phase step was also the run's start, so that drift went straight into the compared errors. The model was locked on its own and then stepped by the transistor run's first error, so it began from its own settled offset plus that error, a few picoseconds away from where the transistors began.

## Fix

The settling run now starts from its operating point, with `v(phase)` and `vctrl` held by `.ic` at the `vctrl` where the fitted oscillator gives 6.5 GHz, so every node of the bias, PFD, pump and lock window, the devices' own internal nodes included, begins settled. It runs one reference cycle in phase, and the 200 ps step then comes as a change of the reference's delay. The bench prints the drift of `vctrl` over that first cycle as `start_drift_mv` beside `model_error_pct`, and compares the model with the errors from the step on. `model_compare` finds the model's own settled error and steps it by the transistor run's first error less that, so both start from the same error (`compare` tests in `model/tests`).

The ten-cycle run on the whole PLL cannot start from an operating point, because the divider's latches have none at some corners. It presets the pump's own nodes from the operating point of the bias, pump and oscillator (`pump_start.sp` in the run's folder) and holds them there for the first 1.5 ns, as the bias is held.

## Figures

The comparison tool of commit d86782c, run by hand on the tables of the tt run on commit 6e65e38, read 9.646 % with its own settled offset at 3.36 ps, so the model's start was worth about 1 % of the 10.634 % and the settling run's start the rest.

The loop bench at each corner (`signoff sim signoff/portile.toml loop --corner CORNER`):

| Corner | Commit | `model_error_pct` | `start_drift_mv` | Model's first error (ps) |
|---|---|---|---|---|
| tt | 6e65e38 | 10.634 | not printed (−0.26 in the review) | −209.98 |
| tt | d86782c | 4.735 | −0.108 | −199.83 |
| ss | 0616ef3 (CI record) | 12.291 | not printed | |
| ss | d86782c | 6.024 | −0.081 | −200.10 |
| ff | 0616ef3 (CI record) | 10.391 | not printed (−0.54 in the review) | |
| ff | d86782c | 7.834 | −0.101 | −199.64 |

Every run locked, and the offsets were 3.007, 3.481 and 2.368 ps at tt, ss and ff, against 3.037, 3.553 and 2.578 ps before.
