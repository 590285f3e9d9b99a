# Oscillator bench over its CPU budget

## What failed

The first plan of the oscillator bench ran every code at both ends of the window in 14 runs and took 336 s of CPU at tt and 125 °C, against the 5 minutes that the architecture gives it. Each timepoint of the oscillator deck costs about 5 ms, almost all of it in the evaluation of some 320 BSIM-CMG devices, so the budget holds about 60 000 timepoints for 256 points.

## Cause

Three things set the cost of a point.

- The step must be a fiftieth of the period, so a fast band needs 2 ps.
- After a band change the footer's 1 pF decoupling settles with a time constant of about 0.10 ns at `vctrl` = 0.50 V and 0.14 ns at 0.20 V. A change of one unit at code 0 left 0.2 % after 0.3 ns, and a change of four units left the same after 0.5 ns.
- A bit that is cleared leaves its capacitor's bottom plate at 0 V, and the plate's 6.7 ns pull-up keeps the band slow for several ns. Code 127 switched to code 0 at tt and 125 °C still ran 0.9 % slow 3 ns later. A sweep in binary order, which clears up to six bits at a carry, can't settle in the budget.

The tolerance of the steps between adjacent codes must stay near 0.1 %, because the largest step is budgeted at 3.2 %.

## Fix

The codes are visited in Gray order inside groups of 8 to 16, so that each change sets or clears one bit and no bit above bit 2 is cleared within a group. Each group is run once at each end of the window with its own step, set by the fastest period in the group from the codes just below it. The wait after a change follows the change's share of the period and the settling time constant at that end of the window, and a cleared bit waits 0.6 of that. The follower's output `shift` is started at its operating point, because from 0 V it took 1 ns to settle. Each window holds 1.6 estimated periods and the frequency is taken between the first and the last crossing of one direction, which gives one period, or two where the window holds them.

With these changes the bench ran in 301 s at tt and 125 °C with 7 groups. Splitting the two groups whose periods spread by 1.3:1 into groups of 8 and 16, scaling the settling time constants with the corner's capacitors, and giving the bands that lie above or below the range at both ends a tolerance of 1 % brought the same run to 251 s. The step limit that the runs at -40 °C need (`vco-bench-cold-step.md`) costs 60 to 130 s more there, so the runs at -40 °C remain over the budget, at 315 s at tt, 388 s at ss and 267 s at ff, on a machine shared with other runs.

A check at tt and 125 °C against single-code runs at a 2 ps step, settled for several ns, agreed within 0.1 % at `vctrl` = 0.50 V and within 0.3 % at 0.20 V, where the bench's bands ran fast. The steps on either side of a code agree between the two ends of the window within about 0.3 %, which is the precision of the largest step that the bench prints. The single points carry this spread from the settling tolerance and from the prescaler's load, which varies over its four cycles.

## Runs of the tuning plot

`doc/plots/tuning.png` was committed in 52355df from the tuning tables of six oscillator bench runs (tt, ss and ff at −40 and 125 °C) on the bench of commit b297dc3, the runs whose CPU times are given above. Those runs predate the bias whose output is V_GS/R2 less one core current (eab6642) and the oscillator buffer cell (ab6a720), so the plot does not show the present band bank. The largest band step was not recorded from them. `make datasheet` redraws the plot from the tuning tables of the oscillator bench in the sign-off run that `doc/results.md` names.
