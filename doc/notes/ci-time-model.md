# Model bench: CPU time

The model bench fits the loop model from every block at the corner (`fit_corner` in `benches/fit.sh`), estimates the jitter at tt (`noise_corner` in `benches/noise.sh`) and runs the model's rows and the review's cases. Its share of CI is 10 CPU-minutes a corner. Every figure below is from `fit_cores=3 signoff sim signoff/portile.toml model --corner CORNER` under `/usr/bin/time`, with each ngspice run timed by a wrapper on the path that appends its user and system time to a file. The machine was shared with other benches while these runs were made, and one deck's CPU moved by up to a quarter between runs of the same deck, so differences of a few tens of seconds between groups are not significant.

## What changed

- The fit's decks run at the bench's own priority. They ran at a niceness of 19 before.
- Every oscillator deck (`oscillator_run`, `oscillator_sweep`, `header_decay`) takes its step from the code's period: 50 steps to the shortest period that the code can reach in the window, and at most 4 ps. That period is estimated from code 0's period at 0.35 V as growing by 3 code / 127 and running 30 % faster at the window's top and at the supply and temperature steps. Each sweep fails if a level runs fewer than 50 steps a cycle, and so does each `oscillator_run` whose ring runs. Code 0 at tt now runs at 1.64 ps, where 2 ps gave it 46 steps a cycle at 0.50 V, and code 127 at 4 ps.
- The pump decks at 0.35 V keep their ladder for every seed, because a seed's zero-charge phase comes only from a transient and picks the offset die. The decks at 0.20 and 0.50 V run only for the dies that the model takes (seeds 2, 5 and 6 at tt), and the nominal die's decks at 0.20 and 0.50 V run only the cycles that give the currents.
- The noise estimate's ring decks run at 200 steps of the ring's measured period (0.774 ps at tt), with 21 kicks (14 into the ring node on the fourteenths of the cycle, three into each rail and one into the header's gate) in place of 27.

## CPU at tt

The runs at tt below were made on commit 8ca49e7, whose estimate took the period as growing by 4 code / 127 and running 25 % faster. At ff that gave code 64 49.8 steps a cycle at 0.40 V and code 32 48.5 at 0.50 V, and the sweeps stopped the fit (`signoff sim signoff/portile.toml model --corner ff`). The estimate of commit d3efda6 shortens the steps of those codes by a fifth, and those of codes 1 to 126 at tt as well. The bench at tt was not run again on it.

| Decks | Commit 6e65e38, count | CPU (s) | Commit 8ca49e7, count | CPU (s) |
|---|---|---|---|---|
| `band_CODE` | 12 | 477 | 12 | 391 |
| `seed_*` | 24 | 553 | 14 | 404 |
| `window_*` | 4 | 223 | 4 | 227 |
| `pump_*` | 3 | 93 | 3 | 75 |
| other fit decks | 21 | 166 | 21 | 173 |
| noise `ring_kicked`, `ring_still` | 2 | 177 | 2 | 220 |
| other noise decks | 54 | 78 | 54 | 96 |
| whole bench (user and system, `/usr/bin/time`) | | 1830 | | 1652 |
| of which the fit, the noise estimate, the cases (bench log) | | 1520, 263, 45 | | 1277, 323, 49 |

The bench took 719 s and 673 s of wall time. The ring decks hold 5 % more steps than before (13.5 ns at 0.774 ps against 16.6 ns at 1 ps), and the rest of their rise is the machine's load.

## Figures before and after at tt

Every row keeps its status. The largest change of a band line is −0.094 % (band 47 at 0.50 V), and the mean change is −0.042 %, which is the ring's start at the new steps. The target band stays 16, the model's dies stay seeds 5, 6 and 2, and their lines are unchanged.

| Figure | Commit 6e65e38 | Commit 8ca49e7 |
|---|---|---|
| bandwidth_low (MHz) | 7.791 | 7.748 |
| bandwidth_high (MHz) | 11.58 | 11.56 |
| phase_margin (deg) | 62.28 | 62.30 |
| relock (µs) | 2.592 | 2.592 |
| jitter (ps) | 1.366 | 1.359 |
| `pump_up_current_at_0.20`, `pump_down_current_at_0.20` (µA) | 40.8619, 41.1525 | 40.8769, 41.1523 |
| `pump_up_current_at_0.50`, `pump_down_current_at_0.50` (µA) | 43.9789, 43.6927 | 44.0036, 43.6836 |
| `vco_ratio_at_zero` | 0.8532 | 0.8534 |
| `header_time_constant` (ns) | 485.5 | 485.6 |
| `supply_pushing` (GHz/V) | 15.063 | 15.049 |
| `temperature_drift` (MHz/K) | −2.472 | −2.471 |
| `ring_thermal_at_1mhz` (dBc/Hz) | −82.94 | −83.00 |
| `ring_flicker_corner` (MHz) | 0.7402 | 0.7542 |
| `bias_at_1mhz` (dBc/Hz) | −84.61 | −84.64 |
| `pump_current_noise` (pA/√Hz) | 0.0509 | 0.0510 |
| `divider_jitter` (fs) | 459.2 | 456.8 |

The review cases fail the same two supply-step cases before and after (`cases_failed = 2`).

## ss and ff

The bench was run once at ss on commit 8ca49e7 and once at ff on commit d3efda6. No run of the earlier tree was made at either corner, so the figures are set beside those of the CI run of commit 0616ef3 (`doc/results.md`). The jitter rows are taken at tt alone, and the bench estimates the jitter only there.

| Figure | ss, CI run of 0616ef3 | ss, commit 8ca49e7 | ff, CI run of 0616ef3 | ff, commit d3efda6 |
|---|---|---|---|---|
| bandwidth_low (MHz) | 7.289 | 7.317 | 7.883 | 7.934 |
| bandwidth_high (MHz) | 10.98 | 10.96 | 12.38 | 12.34 |
| phase_margin (deg) | 59.95 | 59.99 | 62.77 | 62.80 |
| relock (µs) | 2.592 | 2.464 | 2.464 | 2.464 |
| CPU of the bench (s) | | 1269 | | 1352 |

The relock moves in steps of 128 ns, and at ss it read one step shorter than in the CI run. Which change of the table moved it was not traced. The review cases at ss fail the supply steps and the slow supply ramp (shortest tile period 153.80 ps), which `signoff/pending` lists. At ff they fail the two 100 K temperature ramps, the supply steps and the slow supply ramp, which it lists as well.

## Attempts that were not kept

### Operating points of many copies

The dies' static currents were taken from operating points of the bias and the pump, with the steering gates driven by sources, in one deck at 0.20, 0.35 and 0.50 V: the idle point, then up and dn steered with `vbp` held at its idle value. ngspice draws every copy's offsets from one stream a deck, so each seed's offsets were first printed from a deck laid out as the seed's pump deck and written into its own copy of the cells as numbers (commit 0030c8f). Run by hand on the cells of the run of commit 6e65e38 at tt:

| Deck | CPU (s) |
|---|---|
| one die, nine operating points | 16.6 |
| three dies (nominal, seeds 1 and 5) | 30.6 |
| nine dies (nominal and seeds 1 to 8), with KLU | 406 |
| nine dies, without KLU | more than 600, stopped before its first point |

Every point needed gmin or source stepping, and the deck of nine dies cost more than the 16 transients at 0.20 and 0.50 V that it was to replace. The operating points also differ from the transients by a fixed amount, because the transient takes the current from 100 to 200 ps into a pulse:

| Die at 0.35 V | Transient up, down (µA) | Operating point up, down (µA) |
|---|---|---|
| nominal | 42.77, 43.22 | 43.17, 42.61 |
| seed 1 | 37.83, 38.44 | 38.17, 37.83 |
| seed 5 | 37.77, 37.75 | 38.17, 37.19 |
| seed 6 | 48.47, 48.41 | 48.73, 47.78 |

The up current reads 0.5 to 1.1 % higher and the down current 1.3 to 1.6 % lower at the operating point, at every seed. Both rank the seeds alike (seed 5 lowest and seed 6 highest), but the worst (up − down)/mean moves from −2.34 % (seed 4) to +2.6 % (seed 5), which is more than the table's noise. The transients were therefore kept. A move to 32 dies needs groups of a few dies a deck, and a decision on which of the two currents the model takes.

### A longer step cap in the pump and lock-window decks

These decks run at their 5 ps cap all the way. At 10 ps the nominal pump deck at 0.35 V stopped with "Timestep too small" at `pd`, and with `pd`, `hold` and the trims tied by sources it ran, but its zero-charge phase moved from 3.43 to 2.57 ps and the PFD's pulse from 48.7 to 49.5 ps. The narrow lock window's width moved from 32.25 to 31.66 ps at 10 ps, and to 35.70 ps with the ties, and at 20 ps the deck stopped with "Timestep too small". The cap stays at 5 ps, and the lock-window decks are not cut.

## Status

Over its share. The bench takes about 1650 CPU-seconds at tt, 1270 at ss and 1350 at ff, against 600 a corner. The lock-window decks, the band decks and the ring decks are each close to or above half of that share on their own, and none of them can be cut further without a coarser measurement.

## Second cut, not in this tree

A second attempt, on branch `fit2` (commit 7287203), found each seed's zero-charge phase from a pair of offsets 5 ps apart started at the nominal die's phase and placed again by extrapolation when it missed, started every seed's pump deck from `.nodeset` lines of the nominal deck's nodes, read each lock-window width from a coarse pass over every fourth ladder step and a fine pass over the three steps above the widest clear one, and ended the pump and window decks at their last read cycle. It ran once at tt (`fit_cores=3 signoff sim signoff/portile.toml model --corner tt`, shared machine).

| Decks at tt | Commit ea94aa6 (s) | Commit 7287203 (s) |
|---|---|---|
| `seed_*` | 366 | 267 |
| `window_*` | 218 | 160 |
| whole bench | 1528 | 1517 |

The two changed groups fell from 584 to 427 s, and the unchanged groups rose by up to 20 % with the machine's load. Every row's figure at tt was unchanged, and 8 of the 951 lines of the model's table moved (the dies' zero-charge phases by 0.04 to 0.19 ps, their currents by 0.002 % at most). It was not run at ss or ff, so it was not merged before the CI run. The band decks' waits of 0.4 ns and one period before each level, which no figure reads, are the next cut.

## Attempts on the bench's share

| Attempt | Commit | CPU at tt (s) | Kept |
|---|---|---|---|
| 1. Steps from the band's period, seeds' 0.20 and 0.50 V decks for the model's dies only, noise ring at 200 steps a cycle | 8ca49e7 | 1652 | yes |
| 2. Operating points of many copies for the dies' currents | 0030c8f | more than the transients (406 s for nine dies alone) | no |
| 3. Pairs for the seeds' phase, two passes for the lock window | 7287203 | 1517 | not merged, not run at ss or ff |

The best figure in this tree is 1652 s at tt against 600 s.
