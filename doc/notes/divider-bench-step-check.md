# Divider bench checked at a 2 ps step

The divider bench runs every rung of its ladder at a largest step of 6 ps, which gives 17 to 21 steps a cycle from 7.8 to 9.6 GHz. The count is a logic result, so the step is checked once against a step of 2 ps at the top rungs instead of being brought to 50 steps a cycle.

## What was run

The bench's script of commit 6e65e38 was copied with its ladder cut to 7.8, 8.4, 9.0 and 9.6 GHz, no seeds and a step of 2 ps, and run by hand at ss (0.665 V, `res_scale` and `cap_scale` of 1.2) at 125 °C and at −40 °C, with the corner headers written as signoff writes them. Every other line of the decks is the bench's own. The two runs took 326 and 327 s of CPU.

## Results

Every N from 13 to 26 counted right at all four rungs at both temperatures, and no run aborted. The `mc` slack is the least over each run, without the TSPC's setup time.

| Rung (GHz) | 125 °C, 2 ps | 125 °C, 6 ps | −40 °C, 2 ps | −40 °C, 6 ps |
|---|---|---|---|---|
| 7.8 | 205.3 ps | 203.6 ps | 212.6 ps | 210.1 ps |
| 8.4 | 187.0 ps | 185.5 ps | 194.3 ps | 191.8 ps |
| 9.0 | 171.1 ps | 169.6 ps | 178.4 ps | 175.9 ps |
| 9.6 | 157.3 ps | 155.7 ps | 164.5 ps | 162.2 ps |

The 6 ps figures at 125 °C come from `signoff sim signoff/portile.toml divider --corner ss --at temp=125` on commit 6e65e38, and those at −40 °C from the same command with `temp=-40` on commit f15d600, whose decks differ from those of commit 6e65e38 only in their stop times and the ring's read. The 6 ps step reads the slack 1.5 to 2.5 ps short of the 2 ps step, about 1 % of it, so the counts and the slack hold at 6 ps.
