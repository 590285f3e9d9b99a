# CPU time of the clock switch bench

The switch bench runs one deck of four copies without mismatch and five decks of six copies with seeds 1 to 5, which gives the 30 cases of its row. Its step is 5 ps, and 4 ps below 25 °C. It now prints its whole CPU time, the mismatch netlists included, and logs it.

| Corner | Commit | CPU (s) |
|---|---|---|
| tt | 6e65e38 (before) | 189.5 |
| tt | ebd106b | 183.2 |
| ss | ebd106b | 231.7 |
| ff (−40 °C) | ebd106b | 289.8 |

Each figure is the user and system time of `signoff sim signoff/portile.toml switch --corner CORNER` under `/usr/bin/time`, one bench at a time. The bench is within its 4 minutes at tt and ss and 50 s over it at ff.

## Over its share at ff

At ff the bench runs at −40 °C, where its step is 4 ps, so every deck takes 5/4 of the timepoints that it takes at tt, and each timepoint takes about 4 Newton iterations. With rusage, the deck of seed 1 at ff took 3174 timepoints (4 rejected) and 12 660 iterations in 47 s, 43 s of it in loading the devices. The nominal deck took 38 s and each of the five mismatch decks about 50 s.

No work could be cut without changing the 30 cases, the swept phases or the step. Every deck already ends where its last figure is read, no figure is unread (the README gives the hand-over from a stopped PLL clock from the nominal deck), the decks start with `uic` and no operating point, the copies of a deck share its PLL phase so that their edges share timepoints, and the step stays at its cap throughout. The bench at ff is therefore left at 290 s.

Note that 5 ps is about 31 steps a cycle of the 6.5 GHz clock, and 4 ps about 38. The pulse widths are read from interpolated crossings, which the note Clock switch bench time found within 0.15 % of a 2 ps run at 5 ps.

| Figure | tt before | tt after | ss after | ff after |
|---|---|---|---|---|
| `min_pulse_pct` | 48.88 | 48.88 | 48 | 49.03 |
| `min_pulse_nominal_pct` | 49.78 | 49.78 | 49.24 | 49.5 |
| `worst_seed` | 3 | 3 | 3 | 5 |
| `worst_copy` | 4 | 4 | 4 | 2 |
| `stopped_pll_pct` | 1267.5 | 1267.5 | 1255.7 | 1275.3 |
| `stopped_pll_cycles` | 2.22 | 2.22 | 2.22 | 2.21 |
| `supply_current_ua` | 151.6 | 151.6 | 140.4 | 164.7 |
| `cpu_seconds` | 188 | 182 | 230 | 288 |
