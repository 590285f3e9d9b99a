# CPU time of the loop run

The loop bench runs the whole PLL, about 560 transistors, for 400 ns at a step of 2 ps or less. A 20 ns slice of the first deck, with ngspice's default sparse solver and a start from the operating point, took 96 s of CPU at tt, which put the whole run near 32 minutes. The same deck with the KLU solver took 22 s for 5 ns against 31 s with the sparse solver, so the bench now runs with KLU.

The runs of `signoff run signoff/portile.toml` on commit 6183a6e took these wall-clock times for the 400 ns run alone. Each ngspice run has one thread, and the three corners ran at once on 8 cores, so the times are close to the CPU time of each run. The band search, the gain measurement and the preset add about 8 minutes at each corner, with two runs at once where they are independent.

| Corner | Loop run (s) |
|---|---|
| tt | 1635 |
| ss | 1524 |
| ff | 1706 |

Each is under the 30 minutes a corner that the plan allows, but by less than 10 %, so a larger circuit must first be timed on a 20 ns slice. Where it no longer fits, the corners take the two-run form of a behavioural settling run and ten reference cycles on transistors.
