# Divider bench CPU time

The divider bench must take at most 6 CPU-minutes a temperature at ss, where its rows are set. Before this change it took 483 s at ss and 125 °C.

## Where the time goes

Every run of the bench steps at its cap of 6 ps from start to end, so its CPU follows the simulated time, about 4.8 ms a step at ss. Each rung of the ladder and each seed runs every N from 13 to 26 in one transient, which holds 273 checked input cycles and, before them, the reset, the latency to the first rise of `div` (0.4 to 5.4 input cycles) and the first period, which follows the reset state and is not checked (`divider-bench-first-period.md`). A short run to the second rise of `div` places the schedule of the pins.

| Part, ss and 125 °C, commit 6e65e38 | CPU (s) |
|---|---|
| Bias, header and the ring's swing and edges | 15 |
| Ladder, 3.25 / 5.0 / 6.5 / 7.8 / 8.4 / 9.0 / 9.6 GHz | 68 / 50 / 38 / 33 / 31 / 31 / 30 |
| Seeds 1 to 5 at 7.8 GHz | 37 / 37 / 36 / 40 / 37 |
| Total (`cpu_seconds`) | 483 |

The checked cycles alone, 273 a run over the seven rungs and five seeds at 6 ps, come to about 482 ns of simulated time and 80 000 steps, or about 385 s at 4.8 ms a step. The budget of 360 s can't be met at the 6 ps step with every N, every rung and five seeds, whatever is cut around them.

## What was cut

- The short run stops once `div` has risen twice. A behavioural source counts the rises of `div` through vdd/2 on a node of its own, through a sharp tanh of `div`, and `stop when` ends the run at 1.9. Its stop time of 0.31 ns and 25 input cycles stays as the bound for a divider that never rises twice, as under the planted fault of the OR latch.
- Each full run ends one input cycle after the last checked rise of `div` (two before). The check lines each rise up within half a cycle, and no change of `mc` after the last rise is read.
- The ring's swing and edges are read over 1.3 ns from 1.5 ns (2.5 ns before), about ten cycles at ss.

The bench already printed `cpu_seconds`. It now counts its own shell as well as its children, and logs the figure.

The ladder and the seeds stay in one process, one run at a time, because the bench's 7 to 10 minutes of wall time are far from its 30-minute limit and from the loop bench's chain.

## CPU time

Each run is `signoff sim signoff/portile.toml divider --corner ss --at temp=T`, timed by the bench's `cpu_seconds` and by `/usr/bin/time` around signoff, on a machine shared with other jobs (a load of 6 to 12 on 8 cores).

| Corner | Commit | CPU (s) | What was run |
|---|---|---|---|
| ss, 125 °C | 6e65e38 | 483 | the bench before this change |
| ss, 125 °C | f15d600 | 438 | attempt 1: short runs stopped at the second rise, runs ended one cycle after the last rise, shorter ring read |
| ss, 125 °C | f15d600 and a change to the seeds, not committed | 532 | attempt 2: as attempt 1, with the seeds placed by the nominal run |
| ss, −40 °C | f15d600 | 586 | the bench of attempt 1, at its other point |

At ss and −40 °C the bench before this change was not timed here. Its runs took 82 s at 3.25 GHz and 51 s at 7.8 GHz against 64 and 32 s at 125 °C, on a machine with a load near 6, and no run at −40 °C was repeated to tell the cold devices' own cost from the load's.

## Figures

The counts and the slack came out the same to 0.1 ps at every rung and seed at ss and 125 °C. The ring's figures moved by less than their spread over cycles, because they are now read over fewer cycles.

| Figure, ss and 125 °C | Commit 6e65e38 | Commit f15d600 |
|---|---|---|
| `f_max_ghz` (rows divider_range, ≥ 7.8, and divider_range_stretch, ≥ 8.4) | 9.6 | 9.6 |
| `f_max_nominal_ghz` | 9.6 | 9.6 |
| `seeds_failed` of `seeds` | 0 of 5 | 0 of 5 |
| `worst_seed` | 1 | 1 |
| `mc_slack_ps` (7.8 GHz) | 203.6 | 203.6 |
| `mc_slack_mismatch_ps` | 201.1 | 201.1 |
| `ring_ghz` | 7.5516 | 7.5493 |
| `ring_low_v`, `ring_high_v` | 0.1478, 0.6457 | 0.1479, 0.6457 |
| `ring_edge_ps` | 15.92 | 15.96 |
| `cpu_seconds` | 483 | 438 |

At ss and −40 °C on commit f15d600 every N counted right at every rung and every seed, so both rows stay met.

| Figure, ss and −40 °C, commit f15d600 | Value |
|---|---|
| `f_max_ghz` (rows divider_range and divider_range_stretch) | 9.6 |
| `seeds_failed` of `seeds` | 0 of 5 |
| `worst_seed` | 1 |
| `mc_slack_ps` (7.8 GHz) | 210.1 |
| `mc_slack_mismatch_ps` | 208.1 |
| `ring_ghz`, `ring_edge_ps` | 8.2200, 13.24 |
| `cpu_seconds` | 586 |

## Attempts

1. Short runs stopped at the second rise of `div`, full runs ended one cycle after their last checked rise, and the ring read over 1.3 ns: 438 s at ss and 125 °C.
2. As attempt 1, with each seed placed by the second rise of `div` in the nominal run at 7.8 GHz, and run again from its own short run only if its `div` did not line up within half an input cycle: 532 s at ss and 125 °C. Seeds 1 and 2 first rose one input cycle before the nominal run (0.644 and 0.638 ns against 0.770 ns) and seed 3 three cycles before (0.386 ns), because the latency after reset depends on where `rstb` rises in the prescaler's cycle, and mismatch moves the prescaler's first edges. Those three seeds ran twice, so the change was dropped.
3. Checking the first period after reset as the first N, which would shorten every run by about 13 input cycles, was not made, because that period follows the reset state and counted 14 for N = 15 at tt and 6.5 GHz (`divider-bench-first-period.md`).

The best figure is 438 s at ss and 125 °C, from attempt 1, and the same bench took 586 s at ss and −40 °C, both over the 360 s budget. Bringing it within the budget needs fewer checked cycles or a longer step, which the rows and the step rule do not allow.
