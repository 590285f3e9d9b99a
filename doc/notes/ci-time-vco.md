# Oscillator bench CPU time

The oscillator bench must take at most 3 CPU-minutes a temperature at one corner. Before this change it took 395 s at tt and −40 °C and 296 s at tt and 125 °C, because it ran all 128 bands at both ends of the control window in 20 runs.

## How the bench runs now

Only the bands that reach 3.25 to 6.5 GHz at either end of the window are run at both ends, with band 0 at the top (`f_high_ghz`) and band 127 at the bottom (`f_low_ghz`). The groups of codes are still run in turn from the fastest, and each group's place is judged before it runs.

- The first group (codes 0 to 7) always runs at the top. Its slowest code then runs alone at the bottom. If that code lies above 6.5 GHz by more than 1 %, the rest of the group is not run at the bottom.
- A later group is left out when a line through the periods measured below it puts its slowest code above 6.5 GHz at the bottom by 10 %, through the ratio of the two ends at the nearest code measured at both. The line reaches across the groups left out, and the bank's carries weigh more than their binary share, so the margin is wide.
- At the top, a group's codes whose frequency from that line lies below 3.25 GHz by 3 % are left out, and the groups above them are not run. The line from the group just below missed the next group's periods by 0.3 % at tt and −40 °C.
- At the bottom, a group's codes whose measured frequency at the top lies below 3.25 GHz are left out. A code left out of a Gray sequence clears no bit above bit 2, so the waits stay valid.
- Band 127 runs alone at the bottom if its group was not run.

The tuning table keeps all 128 lines. A band and level that was not run reads NaN, which gnuplot leaves as a gap in the tuning plot. The overlap and step figures are taken over the pairs of adjacent bands that were both run at both ends, and a pair with a band that was not run lies outside the range by the rules above.

Each group's step is a fiftieth of its fastest period or less, and a run below 50 steps a cycle now fails (45 before). The first group takes 0.8 of code 0's period at 0.35 V for its step, because 0.85 left only 50.3 steps a cycle at tt and −40 °C. The caps of 4 ps below 25 °C and 8 ps above stay, because the runs at −40 °C abort above them (attempt 4).

The wait after a band change now allows for the averaging of the settling error over the measured period. The error of a period measured over one cycle P is the mean of the decaying error over that cycle, which is τ/P · (1 − e^(−P/τ)) of its value at the window's start, so the wait is shorter by τ · ln(P / (τ · (1 − e^(−P/τ)))) for the same tolerance of 0.2 %. The start waits of 7 and 11 time constants are unchanged.

The bench prints `cpu_seconds`, the CPU time of its shell and of every process it ran, and logs it.

## CPU time

Each run is `signoff sim signoff/portile.toml vco --corner CORNER --at temp=T`, timed by the bench's own count and by `/usr/bin/time` around signoff. The machine ran other jobs at the same time, with a load of 6 to 12 on 8 cores.

| Corner | Commit | CPU (s) | Runs |
|---|---|---|---|
| tt, −40 °C | 6e65e38 | 395 | 20 groups of 8 or 16 codes |
| tt, −40 °C | 3b85851 | 212 | 15, codes 8 to 79 at both ends and code 80 at the top |
| tt, 125 °C | 6e65e38 | 296 | 20 |
| tt, 125 °C | 3b85851 | 169 | 14, codes 8 to 68 at both ends and up to 72 at the top |
| ss, −40 °C | f15d600 | 156 | 12, codes 0 to 41 |
| ss, 125 °C | f15d600 | 129 | 12 |
| ff, −40 °C | f15d600 | 276 | 14, codes 32 to 127, codes 8 to 31 left out |
| ff, 125 °C | f15d600 | 270 | 16, codes 24 to 127 |
| tt, −40 °C | 3434280 | 296 | the bench of commit 3b85851, unchanged, under a load of 5 to 7 |
| tt, −40 °C | edf70f5 | 242 | attempt 4, not kept |
| ff, −40 °C | edf70f5 | 220 | aborted in codes 96 to 111 at 0.20 V, attempt 4 |

Commit f15d600 changes only the divider bench, so its oscillator bench is that of commit 3b85851. At ss and ff the bench before this change was not timed here.

At tt and −40 °C the run of commit 3b85851 took 53 s up to code 15 (with the bias, the header, the first group at the top and code 7 at the bottom), 45 s for codes 16 to 31, 73 s for codes 32 to 63, 35 s for codes 64 to 79 and 6 s for code 80 at the top and code 127 at the bottom.

## Figures

Every band that was run moved by less than the settling tolerance: by 0.17 % at most at tt and −40 °C (code 61 at the top) and 0.19 % at tt and 125 °C (code 69 at the top), 0.01 % on average.

| Figure | tt −40 °C before | after | tt 125 °C before | after |
|---|---|---|---|---|
| `f_low_ghz` (row band_low, ≤ 3.25) | 1.8144 | 1.8141 | 1.6852 | 1.6854 |
| `f_high_ghz` (row band_high, ≥ 6.5) | 11.3948 | 11.3938 | 10.2744 | 10.2783 |
| `overlap_pct` (row band_overlap, ≥ 3) | 18.635 | 18.638 | 17.449 | 17.478 |
| `step_max_pct` | 3.126 | 3.132 | 3.070 | 3.068 |
| `step_max_code` | 15 | 15 | 15 | 15 |
| `code_6g5` | 19 | 19 | 15 | 15 |
| `kvco_ghz_per_v` | 4.3349 | 4.3600 | 4.0870 | 4.0963 |

At ss and ff every row stays met, and each figure lies within 0.01 of the value that the README gives from the CI run of commit 0616ef3.

| Figure | ss −40 °C | ss 125 °C | ff −40 °C | ff 125 °C |
|---|---|---|---|---|
| `f_low_ghz` (≤ 3.25) | 1.0985 | 1.0353 | 3.0205 | 2.7651 |
| `f_high_ghz` (≥ 6.5) | 8.2205 | 7.5530 | 15.3487 | 13.6149 |
| `overlap_pct` (≥ 3) | 17.792 | 16.922 | 20.034 | 18.533 |
| `step_max_pct` | 4.160 (code 3) | 4.162 (code 3) | 1.779 (code 47) | 1.794 (code 47) |

The largest step at ss is still the carry from code 3 to code 4 at 0.20 V, which `signoff/pending` gives as 4.13 % from the sign-off run of commit 6f3f7a3 (`vco_step_ss`). It reads 4.16 % here, 0.03 points higher, within the spread of about 0.3 points that `vco-bench-cpu.md` gives for the steps.

The largest step at 125 °C moved from the bottom of the window to the top, where it was 0.002 % smaller before. The gain is the difference of the two ends of one band over 0.3 V, so 0.1 % of either end moves it by about 0.5 %.

## Attempts

The budget of 180 s a temperature is met at 125 °C and missed at −40 °C.

1. Leaving out whole groups above and below the range, with a 10 % margin on both sides and the shorter waits: 36 600 time steps at tt and −40 °C, from a replay of the plan against the periods of the run of commit 6e65e38 (55 200 in that run, which took 395 s).
2. Leaving out codes inside a group at the slow end, as described above, with 3 % below the range: 30 100 time steps at tt and −40 °C and 23 800 at 125 °C in the same replay.
3. The bench of commit 3b85851, which is attempt 2 as run: 212 s at tt and −40 °C and 169 s at tt and 125 °C.
4. The cap on the step below 25 °C raised from 4 to 5 ps, which still gives every band at least 50 steps a cycle (commit edf70f5). One run of codes 48 to 63 at 0.20 V at tt and −40 °C (3.06 to 3.63 GHz) was first repeated at 5 and 6 ps, and neither aborted. At tt and −40 °C the bench then took 27 983 time steps against 30 134 for the same plan at 4 ps (−7.1 %), and 242 s against 296 s in two runs on the same machine, with every band within 0.21 % of the run at 4 ps (0.03 % on average) and every figure but `f_low_ghz` (1.8139 against 1.8141 GHz) unchanged. At ff and −40 °C the run of codes 96 to 111 at 0.20 V aborted at 5 ps with "Timestep too small" at the band pin `b0`, 3.97 ns into the run, in the window of code 103 and 0.25 ns after `b0` had risen. The cap went back to 4 ps (commit 0303020).

The cap of 4 ps at −40 °C sets the cost of every band slower than 5 GHz, and the bands from code 32 to 79 take 108 s of the 212. The two temperatures at tt take 381 s together against 360. At ff nearly every band from code 24 up reaches the range at one end, since band 127 runs at 2.77 to 3.02 GHz at the bottom, so little is left out and both temperatures stay near 275 s. At ss both meet the budget.
