# Loop: model agreement after the pump's resize

## What changed

In the CI run on a clean clone of commit edbe185 the model's agreement with the settling run on the 200 ps phase step is 12.65 % at tt, 12.06 % at ss and 11.50 % at ff (rms difference 4.29, 4.21 and 3.87 ps), against 4.61, 5.62 and 7.64 % in the CI run of commit 85ee17e. The row's limit of 20 % is met at every corner. The settling run's start drifts by −0.054, +0.064 and −0.082 mV in its first cycle, less than before, so the start is not the cause.

## Likely cause

Two things changed between the runs: the pump was resized for headroom (wider steering switches and a moved replica amplifier), and the model now takes the pump's currents from operating points of an idle copy and a steered twin with `vbp` and `vdum` held, where it took them from the fit's one-sided pulses. After a phase step the PFD's pulses are one-sided, and in a one-sided pulse `vdum` loses its current and the replica amplifier slews `vbp`. On the resized pump the fit's one-sided transients read the up current 3.6 to 6.5 % below the operating points (the note on the fit's pump at every trim), while both-sided pulses agree within 0.35 %. A model that pumps a few percent more up current than the transistor pump on one-sided pulses settles differently, which is the likeliest part of the change.

## Status

Not tested: no loop bench was run with the model's currents taken from the one-sided pulses, and no run separates the two changes. The row is met. The next step is to give the model the one-sided currents for its unequal pulses beside the twin's for its equal ones, and to run the loop bench at tt once with each.

In the same run the ten cycles on transistors read the `vctrl` change across the first pulse as +9.06, +9.51 and +9.69 mV at tt, ss and ff, against +2.93, +2.97 and +1.65 mV in the run of commit 85ee17e, with every count exact and every correction of the right sign. That change was not traced either.
