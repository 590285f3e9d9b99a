# CPU time of the clock switch bench

The switch bench runs one deck of two copies without mismatch and five decks of six copies with seeds 1 to 5, which give the 30 cases of its row. Every deck steps at 3.07 ps, a fiftieth of the 6.5 GHz clock's period, at every corner and temperature. The bench prints its whole CPU time, the mismatch netlists included, and logs it.

## Step

The decks used to step at 5 ps, and at 4 ps below 25 °C, which is 31 and 38 steps a cycle of the PLL clock. The rule for anything at a frequency is 50 steps a cycle, so the step is now 3.07 ps. At −40 °C it is below the 4 ps at which the cold devices already ran through, so the bench has one step for every point.

## What pays for it

- Lead-in. Every deck used to wait one whole reference period before its first hand-over, because the select chain needs two falls of the reference after reset. The reference now falls once more at 0.2 ns, just after reset, and every time of a case (the PLL clock's phase, the select and the stop of a stopped PLL clock) is set 3.9 ns earlier. The reference falls at 0.4 ns and every 4 ns after, so each edge keeps its phase against both clocks. The tile goes to the PLL at 0.8 ns and back to the reference at 8.4 ns, and the decks end at 8.7 ns (12.6 ns before) and the nominal deck at 10.7 ns (14.6 ns). The pulse widths are read from 0.36 ns, where the tile is high on the reference before the hand-over's fall. At ss the last edge that a mismatch deck reads comes at 8.53 ns.
- Nominal deck. Its two copies with a running PLL clock gave only `min_pulse_nominal_pct` and `supply_current_ua`, which no row, datasheet line, README line or test reads. They are dropped, and the row still takes its 30 cases from the mismatch decks. `min_pulse_nominal_pct` now comes from the two copies that stop the PLL clock high and low, which hand over to the PLL in the same way, and `supply_current_ua` is no longer printed.

A copy of the new bench with its step set to 4 ps and no seeds, run by hand on the ff header of the run below, gives exactly the figures of the old nominal deck (49.53 %, 1275.31 %, 2.21 and 1.95 cycles), so the shorter lead-in moves nothing. Every change in the figures below comes from the step.

## CPU time

Each figure is the user and system time of `signoff sim signoff/portile.toml switch --corner CORNER` under `/usr/bin/time`, one bench at a time, on a machine that other jobs loaded to 1 to 7 on 8 cores.

| Corner | Commit | CPU (s) | What was run |
|---|---|---|---|
| tt | ebd106b | 183.2 | the bench before this change |
| ss | ebd106b | 231.7 | the bench before this change |
| ff (−40 °C) | 3434280 | 260.6 | the bench before this change (see below) |
| ff (−40 °C) | 75de331 | 249.7 | 3.07 ps, shorter lead-in, two nominal copies |
| tt | 75de331 | 256.3 | the same |
| ss | 75de331 | 241.2 | the same |

The run of commit 3434280 at ff simulated all six decks, and the script then stopped on a syntax error before its last lines, because its file was edited while it ran. Its CPU time covers every deck, and its figures were read from the decks' own widths files.

The CPU time of a deck moves with the machine's load by 20 % and more here, so the decks were also compared by ngspice's own count of work. The mismatch deck of seed 1 took 12 660 Newton iterations over 3174 time points before and 10 877 over 2852 after at ff (−14 %), and 10 210 over 2532 before and 10 461 over 2845 after at tt (+2.5 %). The same deck at tt took 36.4 s before and 47.8 s after, run one after the other, at 3.6 and 4.6 ms an iteration, so most of the rise in the timed runs is load. The nominal deck of four copies took 13 602 iterations at ff, and in the timed runs at ff it took 31 s before and 9 s after with two copies.

At tt the step falls from 5 to 3.07 ps, so the shorter decks only about pay for it, and at ff, where it falls from 4 ps, they save about a seventh. The bench is not shown within its 240 s at any corner on this machine: it took 241 to 256 s, against 183 to 261 s before.

## Figures

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `min_pulse_pct` (row switch_pulse, ≥ 45) | 48.88 | 49.15 | 48 | 48.24 | 49.03 | 48.82 |
| `min_pulse_nominal_pct` | 49.78 | 49.9 | 49.24 | 49.42 | 49.5 | 49.32 |
| `worst_seed`, `worst_copy` | 3, 4 | 3, 2 | 3, 4 | 3, 4 | 5, 2 | 3, 2 |
| `stopped_pll_pct` | 1267.5 | 1267.5 | 1255.7 | 1255.7 | 1275.3 | 1275.2 |
| `stopped_pll_cycles` | 2.22 | 2.22 | 2.22 | 2.22 | 2.21 | 2.21 |
| `supply_current_ua` | 151.6 | dropped | 140.4 | dropped | 164.7 | dropped |
| `cpu_seconds` | 182 | 255 | 230 | 240 | not printed | 249 |

The tt and ss figures before are those of commit ebd106b, whose switch bench is that of commit 3434280. The row keeps its status at every corner. The narrowest pulse moved by 0.2 to 0.3 points of the period with the step, wider at tt and ss and narrower at ff, and stays at least 3.2 points above its limit.
