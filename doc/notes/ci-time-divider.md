# Divider bench CPU time

The divider bench must take at most 6 CPU-minutes a temperature at ss, where its rows are set. It took 483 s at ss and 125 °C on commit 6e65e38, and it still takes more than 360 s after the three attempts below.

## Where the time goes

Every run of the bench steps at its cap of 6 ps from start to end, so its CPU follows the simulated time. Each rung of the ladder and each seed runs every N from 13 to 26 in one transient, which holds the reset, the latency to the first rise of `div` (0.4 to 5.4 input cycles) and then the 273 checked input cycles. A short run to the first rise of `div` places the schedule of the pins.

| Part, ss and 125 °C, commit 6e65e38 | CPU (s) |
|---|---|
| Bias, header and the ring's swing and edges | 15 |
| Ladder, 3.25 / 5.0 / 6.5 / 7.8 / 8.4 / 9.0 / 9.6 GHz | 68 / 50 / 38 / 33 / 31 / 31 / 30 |
| Seeds 1 to 5 at 7.8 GHz | 37 / 37 / 36 / 40 / 37 |
| Total (`cpu_seconds`) | 483 |

The checked cycles alone, 273 a run over the seven rungs and five seeds at 6 ps, come to about 482 ns of simulated time and 80 000 steps, or about 385 s at 4.8 ms a step. The budget of 360 s can't be met at the 6 ps step with every N, every rung and five seeds, whatever is cut around them.

## What was cut

- The short run stops once `div` has risen after reset. A behavioural source counts the rises of `div` through vdd/2 on a node of its own, through a sharp tanh of `div`, from the release of reset at 0.31 ns, and `stop when` ends the run. Its stop time of 0.31 ns and 25 input cycles stays as the bound for a divider that never rises, as under the planted fault of the OR latch.
- The first period after reset is checked as the first N. Reset leaves `mc` high, so that period ends with a prescaler cycle of 4, as a period of N = 13 (P = 3, S = 1) does in steady state. The schedule counts it as N + 4 − last(N), which is 13. The period after reset used to be run and left unchecked (note Divider bench counted the period that follows reset), because N = 15 (P = S = 3) was then the first N and counted 14 there.
- Each full run ends one input cycle after the last checked rise of `div`. The check lines each rise up within half a cycle, and no change of `mc` after the last rise is read.
- The ring's swing and edges are read over 1.3 ns from 1.5 ns, about ten cycles at ss.

In every run of the bench of commit 3434280 at ss and 125 °C (seven rungs and five seeds), the period from the first rise of `div` after reset to the second counted 12.98 to 12.99 input cycles, so 13, at first rises from 0.38 to 1.72 ns.

The bench prints `cpu_seconds`, the CPU time of its own shell and of its children, and logs it. The ladder and the seeds stay in one process, one run at a time, because the bench's 7 to 10 minutes of wall time are far from its 30-minute limit and from the loop bench's chain.

## CPU time

Each run is `signoff sim signoff/portile.toml divider --corner ss --at temp=T`, timed by the bench's `cpu_seconds` and by `/usr/bin/time` around signoff, on a machine shared with other jobs. The CPU time of one run moves with the machine's load by a third and more here, so the time points that ngspice wrote are given as well, which do not.

| Corner | Commit | CPU (s) | Time points | What was run |
|---|---|---|---|---|
| ss, 125 °C | 6e65e38 | 483 | | the bench before these changes |
| ss, 125 °C | f15d600 | 438 | | attempt 1 |
| ss, 125 °C | f15d600 and a change to the seeds, not committed | 532 | | attempt 2 |
| ss, −40 °C | f15d600 | 586 | | attempt 1, at its other point |
| ss, 125 °C | 3434280 | 636 | 91 859 | attempt 1 again, under a load of 5 to 7 on 8 cores |
| ss, 125 °C | b657d6c | 473 | 84 217 | attempt 3, under a load of 3 to 5 |
| ss, −40 °C | b657d6c | 573 | 84 046 | attempt 3, which failed seed 3 (below) |
| ss, −40 °C | 1ac31bc | 659 | 84 339 | attempt 3 with the count from reset, under a load of 5 |
| ss, 125 °C | 1ac31bc | 511 | 84 217 | attempt 3 with the count from reset |

Attempt 3 cuts the simulated time by 8.3 %, which would bring the 438 s of attempt 1's run to about 402 s.

## Figures

| Figure, ss and 125 °C | Commit 6e65e38 | Commit f15d600 | Commit 3434280 | Commit 1ac31bc |
|---|---|---|---|---|
| `f_max_ghz` (rows divider_range, ≥ 7.8, and divider_range_stretch, ≥ 8.4) | 9.6 | 9.6 | 9.6 | 9.6 |
| `f_max_nominal_ghz` | 9.6 | 9.6 | 9.6 | 9.6 |
| `seeds_failed` of `seeds` | 0 of 5 | 0 of 5 | 0 of 5 | 0 of 5 |
| `worst_seed` | 1 | 1 | 1 | 1 |
| `mc_slack_ps` (7.8 GHz) | 203.6 | 203.6 | 203.6 | 203.5 |
| `mc_slack_mismatch_ps` | 201.1 | 201.1 | 201.1 | 201.2 |
| `ring_ghz` | 7.5516 | 7.5493 | 7.5493 | 7.5493 |
| `ring_low_v`, `ring_high_v` | 0.1478, 0.6457 | 0.1479, 0.6457 | 0.1479, 0.6457 | 0.1479, 0.6457 |
| `ring_edge_ps` | 15.92 | 15.96 | 15.96 | 15.96 |
| `cpu_seconds` | 483 | 438 | 636 | 511 |

Commit b657d6c gave the same figures at ss and 125 °C as commit 1ac31bc. On both, the least `mc` slack of each run moved by 0.3 ps at most (seed 4 from 201.4 to 201.7 ps, 3.25 GHz from 562.2 to 562.4 ps, 9.6 GHz from 155.7 to 155.5 ps), because it is now also taken over the first period, and the pins now change from a schedule placed by the first rise, 0.01 input cycle from where the second rise placed it.

At ss and −40 °C every N counted right at every rung and every seed on commit 1ac31bc, so both rows stay met.

| Figure, ss and −40 °C | Commit f15d600 | Commit 1ac31bc |
|---|---|---|
| `f_max_ghz` (rows divider_range and divider_range_stretch) | 9.6 | 9.6 |
| `seeds_failed` of `seeds` | 0 of 5 | 0 of 5 |
| `worst_seed` | 1 | 1 |
| `mc_slack_ps` (7.8 GHz) | 210.1 | 210.1 |
| `mc_slack_mismatch_ps` | 208.1 | 208.0 |
| `ring_ghz`, `ring_edge_ps` | 8.2200, 13.24 | 8.2200, 13.24 |
| `cpu_seconds` | 586 | 659 |
| Time points | | 84 339 |

## A false miscount at −40 °C

On commit b657d6c, the first run at ss and −40 °C failed seed 3 at 7.8 GHz: N = 13 counted 6.79 input cycles where 13 were due, and the bench printed an `f_max_ghz` of 6.5. With seed 3, `div` crosses vdd/2 once at 12 ps, while reset is still held from the start, and the short run took that crossing for the first rise. The first rise after reset came at 0.88 ns, and the period after it counted 13.00 cycles. The bench of commit f15d600 placed the schedule by the second crossing, so for seed 3 at −40 °C it already checked the first period after reset as N = 13, and found it right.

The count of rises in the short run now starts with the release of reset at 0.31 ns, the first rise is taken after it, and the check skips rises more than half an input cycle ahead of the schedule. In that failed run the first period after reset counted 12.98 to 13.00 cycles at every rung and seed, as at 125 °C.

## Planted fault

The bench of commit 1ac31bc was run by hand at ss and 125 °C on a copy of the corner's cell netlist with the fault of the OR latch applied, with the header that signoff wrote for that point. `div` did not rise after reset at 3.25 GHz, and the bench printed an `f_max_ghz` of 0 after 27 s of CPU, so the fault is still caught.

## Attempts

1. Short runs stopped at the second rise of `div`, full runs ended one cycle after their last checked rise, and the ring read over 1.3 ns: 438 s at ss and 125 °C.
2. As attempt 1, with each seed placed by the second rise of `div` in the nominal run at 7.8 GHz, and run again from its own short run only if its `div` did not line up within half an input cycle: 532 s at ss and 125 °C. Seeds 1 and 2 first rose one input cycle before the nominal run (0.644 and 0.638 ns against 0.770 ns) and seed 3 three cycles before (0.386 ns), because the latency after reset depends on where `rstb` rises in the prescaler's cycle, and mismatch moves the prescaler's first edges. Those three seeds ran twice, so the change was dropped.
3. The first period after reset checked as N = 13, and the short runs stopped at the first rise of `div` after reset: 8.3 % fewer time points than attempt 1 (84 217 against 91 859 at ss and 125 °C), and 473 and 511 s at ss and 125 °C and 659 s at ss and −40 °C, on a machine where attempt 1's bench itself took 636 s at ss and 125 °C.

The best figure is attempt 3: 473 s as measured, or about 402 s when the 438 s of attempt 1's own run is scaled by the time points, over the 360 s budget. The seeds can't start from the nominal run's state, because mismatch moves their latency after reset (attempt 2), and the ring that drives the divider is already a source with the ring's measured swing and edges. The buffer and the PFD input are 18 of the deck's 291 transistors, so a source in their place would save at most 6 % a step. Bringing the bench within its budget needs fewer checked cycles or a longer step, which the rows and the step rule do not allow.
