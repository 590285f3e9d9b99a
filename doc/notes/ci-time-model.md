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

## Second cut

A second attempt, on branch `fit2` (commit 7287203), found each seed's zero-charge phase from a pair of offsets 5 ps apart started at the nominal die's phase and placed again by extrapolation when it missed, started every seed's pump deck from `.nodeset` lines of the nominal deck's nodes, read each lock-window width from a coarse pass over every fourth ladder step and a fine pass over the three steps above the widest clear one, and ended the pump and window decks at their last read cycle. It ran once at tt (`fit_cores=3 signoff sim signoff/portile.toml model --corner tt`, shared machine).

| Decks at tt | Commit ea94aa6 (s) | Commit 7287203 (s) |
|---|---|---|
| `seed_*` | 366 | 267 |
| `window_*` | 218 | 160 |
| whole bench | 1528 | 1517 |

The two changed groups fell from 584 to 427 s, and the unchanged groups rose by up to 20 % with the machine's load. Every row's figure at tt was unchanged, and 8 of the 951 lines of the model's table moved (the dies' zero-charge phases by 0.04 to 0.19 ps, their currents by 0.002 % at most). It was not run at ss or ff, so it was not merged before the CI run. The band decks' waits of 0.4 ns and one period before each level, which no figure reads, are the next cut.

## Third cut

The third cut brings the second one onto this tree (commit f20daf4), cuts the sweeps' settling (commit 8beea67) and prints the bench's own CPU time (commit 1a790de). The seeds' pump decks now wait for the nominal deck at 0.35 V, because it writes their `.nodeset` lines and their first pair, and a seed started before it would take another path to the same figure.

### Settling of the sweeps

The wait ahead of each later level of a sweep cannot go, because the ring's frequency is still settling in it. After a step of 50 mV the frequency of two cycles reads 1 to 2 % short of the level's own at the first edge and about 0.03 % short 0.5 ns later, with a time constant of about 130 ps at tt and 200 ps at ss, whatever the code. A window started 30 ps after the step read up to 0.19 % low at tt. The settling therefore follows code 0's period at the corner rather than the code's own, and lasts five of those periods (0.53 ns at tt, 0.72 ns at ss) in place of 0.4 ns and one estimated period (0.53 ns for code 0 and 1.17 ns for code 127 at tt). Read again from the tables of the run of commit 3434280, every band line at tt moved by 0.017 % at most, and the run of commit 8beea67 gave 0.016 % at most (band 31 at 0.45 V). The measurement's own spread is of that size, because moving a window by a few tens of picoseconds changes which even number of periods it holds: a settle of 0.6 ns moved code 1's lines by up to 0.048 %.

The other decks were checked for work past their last read figure:

| Deck | Last read figure | Change |
|---|---|---|
| `target`, `supply_*`, `cold`, `hot` | end of the last window | `target` takes the sweeps' settling |
| `header_low`, `header_high` | 5 to 6 ns | none |
| `hold` | 450 ns | ends at 450.2 ns in place of 451 ns |
| `release` | tenth cycle after the release, 51 ns | none |
| `divider` | second rise of div, 4.88 ns at tt | ends at 5.05 ns in place of 5.2 ns |
| `pump_*`, `seed_*`, `window_*` | last cycle | end at it (second cut) |
| noise `ring_kicked`, `ring_still` | ten periods after the header's kick, for its slope | none |
| noise `ring_start` | every edge after 1.6 ns, for the period | none |
| noise `divider_edge` | swing of every node over the whole run | none |

The noise estimate's other decks are operating points and `.noise` runs.

### CPU at tt

Every run is `fit_cores=3 signoff sim signoff/portile.toml model --corner tt` under `/usr/bin/time`, with each ngspice run timed as before. Other benches shared the machine throughout, and the ring decks, which are the same in all three runs, took 246, 192 and 287 s. The time points of each group's transients are therefore given as well, because they do not depend on the machine's load.

| Decks | Commit 3434280, count | CPU (s) | Commit f20daf4, count | CPU (s) | Commit 8beea67, count | CPU (s) |
|---|---|---|---|---|---|---|
| `band_CODE` | 12 | 377 | 12 | 529 | 12 | 371 |
| `seed_*` | 14 | 433 | 21 | 271 | 21 | 258 |
| `window_*` | 4 | 233 | 8 | 209 | 8 | 145 |
| `pump_*` | 3 | 70 | 3 | 84 | 3 | 64 |
| other fit decks | 21 | 159 | 21 | 235 | 21 | 181 |
| noise `ring_kicked`, `ring_still` | 2 | 246 | 2 | 192 | 2 | 287 |
| other noise decks | 54 | 111 | 54 | 94 | 54 | 119 |
| whole bench (user and system, `/usr/bin/time`) | | 1701 | | 1685 | | 1494 |
| of which the fit, the noise estimate, the cases (bench log) | | 1279, 366, 53 | | 1338, 293, 52 | | 1028, 413, 50 |
| the bench's own `cpu_seconds` | | | | 1683 | | 1491 |

| Time points | Commit 3434280 | Commit f20daf4 | Commit 8beea67 |
|---|---|---|---|
| `band_CODE` | 59949 | 59949 | 56727 |
| `seed_*` | 108540 | 80689 | 80689 |
| `window_*` | 58436 | 33672 | 33672 |
| `pump_*` | 18230 | 17928 | 17928 |
| other fit decks | 34136 | 34136 | 33497 |
| noise, every transient | 49151 | 49151 | 49151 |

By time points the seeds fell by 26 %, the lock-window decks by 42 % and the band decks by 5 %. Seven of the eight seeds missed their first pair and ran a second one. The bench took 705, 672 and 632 s of wall time.

### Figures at tt

The second cut moved the same 8 lines of the model's table as on its own branch, and left every figure that the bench prints as it was. With the settling cut, 728 band lines moved by 0.016 % at most, `vco_ratio_at_zero` went from 0.8533 to 0.8534 and `supply_pushing` from 15.059 to 15.061 GHz/V. The noise table is unchanged.

| Figure | Commit 3434280 | Commit f20daf4 | Commit 8beea67 |
|---|---|---|---|
| bandwidth_low (MHz) | 7.789 | 7.789 | 7.788 |
| bandwidth_high (MHz) | 11.57 | 11.57 | 11.57 |
| phase_margin (deg) | 62.29 | 62.29 | 62.29 |
| relock (µs) | 2.592 | 2.592 | 2.592 |
| jitter (ps) | 1.359 | 1.359 | 1.359 |
| `relock_low_us` | 2.592 | 2.592 | 2.464 |
| `low_die_zero_charge_phase` (ps) | −0.863 | −0.824 | −0.824 |
| `high_die_zero_charge_phase` (ps) | −2.276 | −2.090 | −2.090 |
| `offset_die_zero_charge_phase` (ps) | 9.630 | 9.606 | 9.606 |
| `pump_mismatch_worst` (%) | −2.342 | −2.344 | −2.344 |

The dies' zero-charge phases now come from a pair 5 ps apart in place of a ladder of 10 ps steps, so they moved by 0.02 to 0.19 ps. The relock from a lock at 0.20 V read one lock window (32 reference cycles, 128 ns) shorter, because the lock detector judges whole windows and the band lines' shift of about 0.01 % moved its last judged window across that step. The relock row takes the worst of the three relocks, which stays 2.592 µs. The review cases fail the same two supply-step cases in all three runs (`cases_failed = 2`).

### ss and ff

The bench was run once at ss and once at ff on commit 8beea67, and for the figures before on commit 3434280, one run at a time with the same command and timing. The run of commit 3434280 at ss wrote the same table and figures as the CI run of commit 6415bd0, whose fit, noise, loop and model sources are the same. The jitter rows are taken at tt alone, so signoff reports them as not measured at ss and ff and exits with status 1, before and after.

| Figure | ss, commit 3434280 | ss, commit 8beea67 | ff, commit 3434280 | ff, commit 8beea67 |
|---|---|---|---|---|
| bandwidth_low (MHz) | 7.326 | 7.459 | 7.934 | 7.914 |
| bandwidth_high (MHz) | 10.98 | 10.99 | 12.34 | 12.35 |
| phase_margin (deg) | 59.95 | 59.93 | 62.80 | 62.79 |
| relock (µs) | 2.592 | 2.592 | 2.464 | 2.336 |
| `cases_failed` | 3 | 3 | 5 | 5 |
| CPU of the bench (s), `/usr/bin/time` | 1396 | 1249 | 1510 | 1437 |
| the bench's own `cpu_seconds` | 1394 | 1247 | 1508 | 1435 |
| time points of `band_CODE` | 61270 | 60756 | 63906 | 55977 |
| time points of `seed_*` | 108540 | 82398 | 108540 | 78980 |
| time points of `window_*` | 58436 | 33672 | 58436 | 33672 |

Every row keeps its status at both corners. The review cases fail the same cases before and after: the two supply steps and the slow supply ramp at ss, and those and the two 100 K temperature ramps at ff.

The settling of five of code 0's periods is 0.72 ns at ss, longer than the 0.57 to 0.63 ns that codes 0 to 8 had before, so their lines moved up by up to 0.06 %. The old windows, read again from the tables of the new run at ss, give the lines of the old run (for example `band_000_at_0.25` 0.056 % and `band_008_at_0.25` 0.049 % lower), so the old wait had left those codes short of settled at ss. With the new band lines in the old table and every other line kept, the model gives the new bandwidth_low of 7.459 MHz, because the lowest bandwidth moved from N = 19 in band 8 to N = 14 in band 20. The other lines alone leave it at 7.326 MHz. The relock at ss read one lock window shorter from the search's lock and one longer from 0.495 V, and its worst stays 2.592 µs.

At ff the settling is 0.38 ns, shorter than before at every code, and the band lines moved by 0.025 % at most (band 126 at 0.50 V). With the new band lines in the old table, the model gives the new bandwidth_low of 7.914 MHz and bandwidth_high of 12.35 MHz, whose highest point moved from N = 16 in band 93 to N = 13 in band 124, and the review's bench gives the new relock of 2.336 µs, one lock window shorter from 0.495 V. The other lines alone leave both bandwidths and the relock as they were.

At ff the two passes of the lock window read the narrow window with dn the earlier as 27.14 ps in place of 22.64 ps, so `lock_window_narrow` went from 24.3 to 26.5 ps. Both runs measured the same difference of 25.01 ps on the ladder's step of 28 ps, and the flag there sits on its threshold. It was set when the steps of 12 to 24 ps came before it, and clear in the coarse pass, where only the step of 12 ps did. The width is therefore known to one step of the ladder (4 ps) at ff, before and after.

At ss the seeds' up currents at 0.35 V moved by 0.06 to 0.13 %, because the decks now read them after the pair in place of after the ladder, and so after different cycles. `pump_mismatch_worst` went from −2.794 to −2.641 %. The offset die's zero-charge phase went from 13.105 to 12.699 ps, which lay between the old ladder's steps of 10 and 20 ps and now lies in a pair 5 ps wide.

## Attempts on the bench's share

| Attempt | Commit | CPU at tt (s) | Kept |
|---|---|---|---|
| 1. Steps from the band's period, seeds' 0.20 and 0.50 V decks for the model's dies only, noise ring at 200 steps a cycle | 8ca49e7 | 1652 | yes |
| 2. Operating points of many copies for the dies' currents | 0030c8f | more than the transients (406 s for nine dies alone) | no |
| 3. Pairs for the seeds' phase, two passes for the lock window | 7287203 | 1517 | not merged, not run at ss or ff |
| 4. The same on this tree, with the seeds held for the nominal deck | f20daf4 | 1685 (time points of the seeds −26 %, lock window −42 %) | yes |
| 5. Sweeps settled for five of code 0's periods, hold and divider decks ended at their last read point | 8beea67 | 1494 | yes |

## Status

Over its share. On commit 8beea67 the bench takes 1494 CPU-seconds at tt, 1249 at ss and 1437 at ff, against 600 a corner, where commit 3434280 took 1701, 1396 and 1510 on the same shared machine. With the fault's second run at tt, CI spends about 95 CPU-minutes on it in place of about 105. By time points the lock-window decks are now 42 % shorter and the seeds 24 to 27 % shorter at every corner. The band decks and the ring decks are each above half of the share on their own, and neither can be cut further without a coarser measurement. Every wait in them is the ring's settling or start, and every cycle after it is read.

## The pump at every trim and 32 dies

The fit now takes every pump current from the operating points of `benches/pump_dies.sh` (seed 0 and seeds 1 to 32, four trims, three levels, one job), and runs a transient only for each die that the model takes, for its zero-charge phase (`doc/notes/fit-pump-trims-dies.md`). The eight seeds' decks at 0.35 V with their second pairs, the model's dies' decks at 0.20 and 0.50 V and the nominal decks at 0.20 and 0.50 V are gone. Every run below is `fit_cores=3 signoff sim signoff/portile.toml model --corner CORNER` under `/usr/bin/time`, on a machine shared with other benches. The fit now logs each job's CPU, and the decks that went were timed by hand from the run before, one at a time.

| Decks at tt | Commit 44025eb, count | CPU (s) | Time points | Commit 99f37a3, count | CPU (s) | Time points |
|---|---|---|---|---|---|---|
| `seed_*` | 21 | about 295 | 80689 | | | |
| `pump_0.20`, `pump_0.50` | 2 | about 37 | 9818 | | | |
| `dies` (33 dies, 396 operating points) | | | | 1 | 40.0 | |
| `die_SEED` (with one second pair) | | | | 3 | 46.1 | 11527 |
| `band_CODE` | 12 | | | 12 | 428.9 | |
| `window_*` | 4 | | | 4 | 166.9 | |
| other fit decks | | | | | 206.0 | |
| whole bench (user and system) | | 1795 | | | 1299 | |
| of which the fit, the noise estimate, the cases (bench log) | | 1315, 421, 56 | | | 902, 346, 49 | |
| the bench's own `cpu_seconds` | | 1792 | | | 1297 | |

The hand-timed decks of the run of commit 44025eb took 18.5 s for a seed's deck of six cycles, 5.0 s for a second pair and 31.5 s for the nominal deck at 0.35 V, so the 23 decks that went took about 330 s and the jobs that came (the operating points and three transient decks) took 86 s. The rest of the fall is the machine's load, which moved the unchanged noise decks by 75 s. The bench took 743 and 566 s of wall time.

### Figures at tt

Every row keeps its status. The bandwidth rows moved because the model's dies are now the extremes of 32 dies in place of 8: the low die's down current at trim 01 and 0.35 V went from 37.75 µA (seed 5) to 34.35 µA (seed 12), and the high die's from 48.41 µA (seed 6) to 57.78 µA (seed 20), and the crossover follows the pump current. On the nominal die the rows are 8.732 to 10.39 MHz and 63.7°, against 8.74 to 10.37 MHz and 63.7° before, where the nominal currents moved from the transient's 42.77 and 43.22 µA to the operating point's 43.17 and 43.16 µA.

| Figure | Commit 44025eb | Commit 99f37a3 |
|---|---|---|
| bandwidth_low (MHz) | 7.788 (seed 5) | 7.046 (seed 12) |
| bandwidth_high (MHz) | 11.57 (seed 6) | 13.6 (seed 20) |
| phase_margin (deg) | 62.29 (seed 6) | 59.62 (seed 20) |
| relock (µs) | 2.592 | 2.592 |
| jitter (ps) | 1.359 | 1.357 |
| `pump_mismatch_worst` (%) | −2.344 (seed 4) | +1.639 (seed 20) |
| `cases_failed` | 2 | 2 |

The logic bench (`bash tb/logic_bench.sh`) with the new `model/params/tt.txt` printed `failures = 0`.

### ss and ff

The bench was run once at ss and once at ff on commit 99f37a3 after the run at tt, one at a time. No run of commit 44025eb was made at these corners, so the figures are set beside those of the CI run of commit 85ee17e, whose fit, noise and model sources are those of commit 44025eb.

| Figure | ss, CI run of 85ee17e | ss, commit 99f37a3 | ff, CI run of 85ee17e | ff, commit 99f37a3 |
|---|---|---|---|---|
| bandwidth_low (MHz) | 7.459 (seed 5) | 6.887 (seed 12) | 7.914 (seed 5) | 7.029 (seed 12) |
| bandwidth_high (MHz) | 10.99 (seed 6) | 12.39 (seed 20) | 12.35 (seed 6) | 15.07 (seed 20), missed |
| phase_margin (deg) | 59.93 (seed 6) | 57.39 (seed 20) | 62.79 (seed 6) | 60.59 (seed 20) |
| relock (µs) | 2.592 | 2.592 | 2.336 | 2.336 |
| `cases_failed` | 3 | 3 | 5 | 5 |
| nominal die's bandwidth (MHz) and margin (deg) | | 8.072 to 10.08, 61.52 | | 9.026 to 10.85, 63.67 |
| CPU of the bench (s), user and system | 1447 (`cpu_seconds`) | 1027 | 1472 (`cpu_seconds`) | 1277 |
| the fit's jobs: `dies`, `die_SEED`, `band_CODE`, `window_*` (s) | | 40.8, 36.4 (2), 479.9, 173.4 | | 49.9, 66.2 (3), 608.1, 209.6 |

The review cases fail the same cases as in the CI run at both corners. At ff `bandwidth_high` went from met to missed, because the high die of 32 (seed 20) runs its pump at 75.49 µA against the nominal die's 53.38 µA at trim 01 and 0.35 V, 41 % above it, where the highest of eight seeds ran 13 % above (`doc/notes/model-bandwidth-high-ff.md`). The bench took 402 s of wall time at ss and 484 s at ff.

## Attempts on the bench's share, continued

| Attempt | Commit | CPU at tt (s) | Kept |
|---|---|---|---|
| 6. Pump currents of every trim and level from operating points of 33 dies in one job, transients only for the model's dies | 99f37a3 | 1299 (1795 for commit 44025eb in the same session) | yes |

The bench is still over its share of 600 CPU-seconds a corner. The band decks alone take 429 to 608 s and the lock-window decks 167 to 210 s of the fit's jobs.

## The offset die from every die's zero-charge phase

The fit now takes its offset die as the die of the largest |zero-charge phase| of seeds 1 to 32, which `benches/pump_phases.sh` finds in its own job (`phases`) beside the operating points of `dies` (`doc/notes/pump-phases-32-dies.md`). The transients of the model's dies are unchanged. The run below is `fit_cores=3 signoff sim signoff/portile.toml model --corner tt` under `/usr/bin/time` on commit ca0d872, on a machine shared with other benches. The run before is that of commit 99f37a3 above. Note that commit ca0d872 also holds the resized bias of the main branch, which commit 99f37a3 did not, so the dies' currents moved by up to 0.6 %.

| Decks at tt | Commit 99f37a3, count | CPU (s) | Commit ca0d872, count | CPU (s) |
|---|---|---|---|---|
| `dies` (33 dies, 396 operating points) | 1 | 40.0 | 1 | 48.9 |
| `phases` (33 dies, 174 cycles) | | | 1 | 693.1 |
| `die_SEED` | 3 | 46.1 | 3 | 60.4 |
| `band_CODE` and `target` | 12 | 428.9 | 13 | 534.2 |
| `window_*` | 4 | 166.9 | 4 | 198.5 |
| other fit decks | | 206.0 | | 210.8 |
| whole bench (user and system) | | 1299 | | 2163 |
| of which the fit, the noise estimate, the cases (bench log) | | 902, 346, 49 | | 1761, 349, 50 |
| the bench's own `cpu_seconds` | | 1297 | | 2160 |

The `phases` job adds about 690 s a corner, which is more than its budget of 120 s (the attempts are in the note on the phases). Its 15 minutes on one core held the model's dies back, and the bench took 1110 s of wall time against 566 s. The unchanged band and window decks rose by about a quarter with the machine's load.

| Figure at tt | Commit 99f37a3 | Commit ca0d872 |
|---|---|---|
| bandwidth_low (MHz) | 7.046 (seed 12) | 7.09 (seed 12) |
| bandwidth_high (MHz) | 13.6 (seed 20) | 13.66 (seed 20) |
| phase_margin (deg) | 59.62 (seed 20) | 59.53 (seed 20) |
| relock (µs) | 2.592 | 2.592 |
| jitter (ps) | 1.357 | 1.356 |
| offset die | seed 20, 3.657 ps | seed 26, 9.653 ps |
| offset die's bandwidth (MHz) and margin (deg) | as the high die | 8.512 to 10.09, 64.02 |
| `cases_failed` | 2 | 2 |

Every row keeps its status. The rows come from the low and the high die, whose currents moved with the resized bias (seed 12's down current from 34.38 to 34.59 µA and seed 20's from 57.85 to 57.95 µA in the transients), and the new offset die lies inside them. The bench was not run at ss or ff on commit ca0d872.
