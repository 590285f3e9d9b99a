# CPU time of the loop bench

The loop bench's share is 15 CPU-minutes a corner. Each run below is `signoff sim signoff/portile.toml loop --corner CORNER` under `taskset` on two cores, timed by `/usr/bin/time` (user and system, children included) and by the bench's own `cpu_seconds`, one corner at a time. The runs from commit 3434280 on were made while other benches used the rest of the machine, and the same deck's CPU moved by up to a fifth between runs (the ten-cycle run took 240, 240 and 287 s at tt with the same work), so a difference of a few tens of seconds between two runs is not significant.

| Corner | Commit | What ran | CPU (s) | Wall (s) |
|---|---|---|---|---|
| tt | 6e65e38 | search of 14 oscillator runs of 4 to 6 ns, preset of 8 ns at 2 ps, settling run at 2 ps, two ten-cycle runs of 45 ns at 2 ps | 1806 | 1282 |
| tt | d86782c | search of 9 oscillator runs of 3 to 3.5 ns, preset of 5.5 ns at 3 ps, settling run capped at 2.5 ps, one ten-cycle run of 41.5 ns at 3 ps | 892 | 613 |
| ss | d86782c | as at tt | 999 | 689 |
| ff | d86782c | as at tt | 1059 | 717 |
| tt | 3434280 | as on d86782c, with the oscillator decks' step taken from the band's period | 1023 | 737 |
| tt | b16761e | search of 3 ns runs at 2.5 ns, preset of 4.5 ns, settling run to 397.5 ns, ten-cycle run to 41.3 ns, the band fit's own header start dropped | 1039 | 740 |
| tt | 44822e7 | as on b16761e, with the band fit's oscillator sweep dropped | 1036 | 717 |
| ss | 44822e7 | as at tt | 1066 | 780 |
| ff | 8eb5b4f | as on 44822e7, with both operating points started from guesses (`doc/notes/loop-operating-point-ff.md`) | 1057 | 735 |
| ss | 173de51 | as on 8eb5b4f | 928 | 678 |

The parts, from the bench's log:

| Part | tt, d86782c (s) | tt, 3434280 (s) | tt, b16761e (s) | tt, 44822e7 (s) | ss, 44822e7 (s) | ff, 8eb5b4f (s) | ss, 173de51 (s) |
|---|---|---|---|---|---|---|---|
| Band search and gain | 80 | 76 | 92 | 64 | 75 | 86 | 61 |
| Preset on the whole PLL | 26 | 27 | 33 | 22 | 33 | 30 | 23 |
| Pump's operating point | 2 | 2 | 4 | 2 | 1 | 4 | 2 |
| Settling run | 507 | 600 | 558 | 603 | 640 | 603 | 556 |
| Ten-cycle run on transistors | 197 | 240 | 240 | 287 | 255 | 278 | 234 |
| Band fit, or the pump and divider decks for the comparison | 74 | 71 | 101 | 51 | 49 | 49 | 45 |
| Whole bench (`cpu_seconds`) | 890 | 1023 | 1039 | 1036 | 1066 | 1057 | 928 |

## What was cut

On commit d86782c:

- The search runs each trial code once, after the bit above it is decided, instead of three codes a round of which one went unread, and each oscillator run lasts 3 ns with its frequency read over the second half, which moved no code's frequency by more than 0.5 MHz against the 4 ns runs.
- The gain runs last 3.5 ns instead of 6 ns, which moved the gain from 4.256 to 4.255 GHz/V at tt.
- The preset lasts 5.5 ns, long enough for the divider's first edge at about 3.25 ns and 2.5 ns of frequency, and runs at the 3 ps of the ten-cycle run, so that it corrects `vctrl` for the same step.
- One ten-cycle run replaces two, and it stops 2.3 ns after its tenth judged reference edge.
- The settling run's step is capped at 2.5 ps instead of 2 ps.

On commits b16761e and 44822e7:

- The search and gain runs last 2.5 ns, with the frequency read over the second half. On the tables of the run of commit 3434280 at tt, the window from 1.25 to 2.5 ns moved every code's frequency by at most 0.34 MHz against the window from 1.5 to 3 ns (1.75 to 3.5 ns for the gain runs), and the gain from 4.252 to 4.250 GHz/V.
- The preset lasts 4.5 ns. Its frequency from 3 ns to the end read 6.49707 GHz both to 4.5 ns and to 5.5 ns on the same table.
- The settling run ends 50 ps after the half period that follows its last judged reference edge, because `loop_measure` skips an edge within half a period of the table's end. At tt it ends at 397.49 ns and judges the same 99 edges as the run to 400 ns. The ten-cycle run ends the same way after its tenth edge, at 41.27 ns instead of 41.54 ns.
- The band fit (`fit_band` in `benches/fit.sh`) ran the bias's and the header's operating points and the ring's first nanosecond again, and an oscillator sweep of the band at five levels 25 mV apart around `vctrl`, which measured the curve that the search and gain runs had already measured at 0.30, 0.35 and 0.40 V. The comparison now takes the band's curve from those three runs, and only the pump deck at `vctrl` and the divider deck run beside the loop. Near the lock point at tt the two curves agree within 1 MHz.

## Figures before and after

| Figure | tt, 3434280 | tt, 44822e7 | ss, d86782c | ss, 44822e7 | ff, d86782c | ff, 8eb5b4f |
|---|---|---|---|---|---|---|
| `locked` | 1 | 1 | 1 | 1 | 1 | 1 |
| `power_mw` | 1.2962 | 1.2962 | | 0.8855 | | 1.9251 |
| `model_error_pct` | 4.773 | 4.605 | 6.024 | 5.618 | 7.834 | 7.641 |
| `phase_offset_ps` | 3.0072 | 3.0078 | 3.481 | 3.2863 | 2.368 | 2.3672 |
| `start_drift_mv` | −0.1059 | −0.1082 | −0.081 | −0.0697 | −0.101 | −0.1017 |
| Band code | 16 | 16 | | 1 | | 47 |

At tt the offset, `settling_ps` and `phase_error_max_ps` moved by at most 0.002 ps. The model's error fell from 4.773 to 4.605 %, because its band curve is now the search's runs at 0.30, 0.35 and 0.40 V, which the settling run's fitted oscillator is drawn through as well. On commit b16761e, with the band fit's own sweep, it read 4.756 %. No run of commit 3434280 was made at ss or ff, so those columns compare with commit d86782c, before the fit's oscillator decks took their step from the band's period, and the move of the offset at ss by 0.19 ps cannot be split between that change and these. The run at ss on commit 173de51, with the guessed operating points, gave the figures of commit 44822e7 within 0.001 ps and 0.001 %.

## Against the share

The bench stays above its 15 minutes at ff after the three attempts below, and at ss it came within them once (928 s on commit 173de51) and missed them once with the same work (1066 s on commit 44822e7), with the settling run at about 60 % of the bench and the ten-cycle run at about a quarter.

| Attempt | What was tried | Result |
|---|---|---|
| 1 (commit b16761e) | shorter search, gain and preset runs, both loop runs ended after their last judged edge, the band fit's repeated header start dropped | 1039 s at tt against 1023 s before, within the machine's spread, with the offset within 0.001 ps and the model's error within 0.02 points |
| 2 (decks by hand, at tt) | looser tolerances on the two long decks, run with `rusage` for 40 ns of the settling deck and 10 ns of the ten-cycle deck | the settling deck took 16129 steps, all at its 2.5 ps cap, with 2.19 Newton iterations a step (ngspice takes at least two), and `reltol=2e-3` cut its iterations by 0.5 %. The ten-cycle deck took 3384 steps, all at its 3 ps cap, with 3.87 iterations a step, and `reltol=2e-3`, `abstol=1e-9` or `vntol=1e-5 abstol=1e-10` cut them by 2.6, 1.3 and 3.4 %, so no tolerance was changed |
| 3 (commits 44822e7 to 173de51) | the band fit's oscillator sweep replaced by the search's own runs | 1036 s at tt, 1066 and 928 s at ss and 1057 s at ff |

The settling run is 160,000 steps at its cap, and 91 % of its time goes into evaluating its 650 transistors (the bias, PFD, pump and lock window). The ten-cycle run is 13,800 steps of the whole PLL at its 3 ps. Neither can shrink further without a longer step, fewer devices or a shorter settling run. The settling run is still moving when it ends: its phase error at tt falls from 25 ps at 75 ns to 4.6 ps at 275 ns and 2.8 ps at 395 ns, so a shorter run would move the static phase offset.

## The band table through fit_band

The bench's band table is now written by `fit_band` in `benches/fit.sh`, which takes the search's three points in place of its own sweep, so that the lines of the table are written in one place. The pump and divider decks are unchanged. One run at tt on commit 11641e1 (`fit_cores=1 signoff sim signoff/portile.toml loop --corner tt` under `/usr/bin/time`, one fit job at a time so that the bench held three cores) printed every figure of the CI run of commit 85ee17e at tt, and its band table differs only in its second comment line. It took 914 CPU-seconds (user and system) and 649 s of wall time, where the CI run's bench printed `cpu_seconds = 1185` on a busier machine. Of this, the pump and divider decks took 30.0 and 10.0 s.
