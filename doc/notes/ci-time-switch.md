# CPU time of the clock switch bench

The switch bench runs one deck of two copies without mismatch and five decks of six copies with seeds 1 to 5, which give the 30 cases of its row. Every deck steps at 3.07 ps, a fiftieth of the 6.5 GHz clock's period, at every corner and temperature. The bench prints its whole CPU time, the mismatch netlists included, and logs it.

## Step

The decks used to step at 5 ps, and at 4 ps below 25 °C, which is 31 and 38 steps a cycle of the PLL clock. The rule for anything at a frequency is 50 steps a cycle, so the step is now 3.07 ps. At −40 °C it is below the 4 ps at which the cold devices already ran through, so the bench has one step for every point.

## What pays for it

- Lead-in. Every deck used to wait one whole reference period before its first hand-over, because the select chain needs two falls of the reference after reset. The reference now falls once more at 0.2 ns, just after reset, and every time of a case (the PLL clock's phase, the select, the stop of a stopped PLL clock, the supply current's window) is set 3.9 ns earlier. The reference falls at 0.4 ns and every 4 ns after, so each edge keeps its phase against both clocks. The tile goes to the PLL at 0.8 ns and back to the reference at 8.4 ns, and the decks end at 8.7 ns (12.6 ns before) and the nominal deck at 10.7 ns (14.6 ns). The pulse widths are read from 0.36 ns, where the tile is high on the reference before the hand-over's fall.
- Nominal deck. Its two copies with a running PLL clock gave only `min_pulse_nominal_pct` and `supply_current_ua`, which no row, datasheet line, README line or test reads. They are dropped, and the row still takes its 30 cases from the mismatch decks. `min_pulse_nominal_pct` now comes from the two copies that stop the PLL clock high and low, which hand over to the PLL in the same way, and `supply_current_ua` is no longer printed.

The new nominal deck at a step of 4 ps gives exactly the figures of the old one at ff (49.53 %, 1275.31 %, 2.21 and 1.95 cycles), so the shorter lead-in moves nothing. Every change in the figures below comes from the step.

## CPU time

Each figure is the user and system time of `signoff sim signoff/portile.toml switch --corner CORNER` under `/usr/bin/time`, one bench at a time, on a machine that other jobs loaded to 5 to 7 on 8 cores.

| Corner | Commit | CPU (s) | What was run |
|---|---|---|---|
| tt | ebd106b | 183.2 | the bench before this change |
| ss | ebd106b | 231.7 | the bench before this change |
| ff (−40 °C) | 3434280 | 260.6 | the bench before this change (see below) |
| ff (−40 °C) | 75de331 | 249.7 | 3.07 ps, shorter lead-in, two nominal copies |

The run of commit 3434280 at ff simulated all six decks, and the script then stopped on a syntax error before its last lines, because its file was edited while it ran. Its CPU time covers every deck, and its figures were read from the decks' own widths files.

The CPU time of a deck moves with the machine's load by 20 % and more here, so the decks were also compared by ngspice's own count of work. The mismatch deck of seed 1 at ff took 12 660 Newton iterations over 3174 time points before and 10 877 over 2852 after (−14 %), and the nominal deck of four copies 13 602 iterations. In the timed runs the nominal deck took 31 s before and 9 s after.

## Figures

| Figure | ff before | ff after |
|---|---|---|
| `min_pulse_pct` (row switch_pulse, ≥ 45) | 49.03 | 48.82 |
| `min_pulse_nominal_pct` | 49.5 | 49.32 |
| `worst_seed`, `worst_copy` | 5, 2 | 3, 2 |
| `stopped_pll_pct` | 1275.3 | 1275.2 |
| `stopped_pll_cycles` | 2.21 | 2.21 |
| `supply_current_ua` | 164.7 | dropped |
| `cpu_seconds` | not printed | 249 |

The narrowest pulse reads 0.2 points of the period narrower at 3.07 ps than at 4 ps, and stays 3.8 points above its limit.
