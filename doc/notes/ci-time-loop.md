# CPU time of the loop bench

The loop bench's share is 15 CPU-minutes a corner. Each run below is `signoff sim signoff/portile.toml loop --corner CORNER` under `taskset` on two cores, timed by `/usr/bin/time` (user and system, children included) and by the bench's own `cpu_seconds`, one corner at a time.

| Corner | Commit | What ran | CPU (s) | Wall (s) |
|---|---|---|---|---|
| tt | 6e65e38 | search of 14 oscillator runs of 4 to 6 ns, preset of 8 ns at 2 ps, settling run at 2 ps, two ten-cycle runs of 45 ns at 2 ps | 1806 | 1282 |
| tt | d86782c | search of 9 oscillator runs of 3 to 3.5 ns, preset of 5.5 ns at 3 ps, settling run capped at 2.5 ps, one ten-cycle run of 41.5 ns at 3 ps | 892 | 613 |
| ss | d86782c | as at tt | 999 | 689 |
| ff | d86782c | as at tt | 1059 | 717 |

The parts at tt, from the bench's log:

| Part | 6e65e38 (s) | d86782c (s) |
|---|---|---|
| Band search and gain | 165 | 80 |
| Preset on the whole PLL | 57 | 26 |
| Pump's operating point | not printed | 2 |
| Settling run | about 575 | 507 |
| Ten-cycle runs on transistors | about 460 each, two runs | 197, one run |
| Band fit for the comparison | about 70 | 74 |
| Whole bench (`cpu_seconds`) | 1806 by `time` | 890 |

The bench on commit 6e65e38 printed the settling run, the two ten-cycle runs and the band fit as one figure of 1575 s. The settling run's share is taken from the same deck at 2 ps in the step check (`doc/notes/loop-settling-step.md`), and the band fit's from the later runs.

## What was cut

- The search runs each trial code once, after the bit above it is decided, instead of three codes a round of which one went unread, and each oscillator run lasts 3 ns with its frequency read over the second half, which moved no code's frequency by more than 0.5 MHz against the 4 ns runs.
- The gain runs last 3.5 ns instead of 6 ns, which moved the gain from 4.256 to 4.255 GHz/V at tt.
- The preset lasts 5.5 ns, long enough for the divider's first edge at about 3.25 ns and 2.5 ns of frequency, and runs at the 3 ps of the ten-cycle run, so that it corrects `vctrl` for the same step.
- One ten-cycle run replaces two, and it stops 2.3 ns after its tenth judged reference edge.
- The settling run's step is capped at 2.5 ps instead of 2 ps.

## Against the share

At tt the bench is within its 15 minutes, and at ss and ff it is over by 1.6 and 2.6 minutes, where the settling run took 574 and 591 s, the ten-cycle run 233 and 240 s, the search and gain 80 and 91 s, the preset 28 and 32 s and the band fit 77 and 94 s. The settling run's cap is the one attempt that kept its figures within 0.2 ps of 2 ps (caps of 20, 15, 10 and 5 ps in `doc/notes/loop-settling-step.md`), so the best figures are those of the table, with the settling run at about 55 % of the bench.
