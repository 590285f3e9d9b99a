# CI time

`.ci/run` must finish within 30 minutes on 8 cores and within 180 CPU-minutes, benches and faults together, so that it also fits CI's two hours on a machine of 2 cores. It prints both figures on its last line (user and system time of itself and of every child that it waited for). Every bench prints its own `cpu_seconds`, with its parallel decks counted, and no bench runs at a lower priority than another. `signoff run` keeps eight bench runs going and starts them in the order of the rows of the limits file, the loop first and then the model, so that the longest chains start first.

## Whole runs

| Run | Elapsed on 8 cores | CPU (min) | Benches, faults (s of wall time) | Verdict |
|---|---|---|---|---|---|
| CI run on a clean clone of commit 4a7e48c | 67 min 01 s | 446 | not recorded here | SIGNOFF FAIL, the model bench timed out at every corner |
| CI run on a clean clone of commit 6415bd0 | 35 min 32 s | 239.5 | 1657, 417 | SIGNOFF FAIL, the pump bench at ff (`pump-bench-kick-step.md`) |
| CI run of commit 3434280, after the stop that submitted it | 40 min 52 s | not recorded here | not recorded here | passed |
| CI run on a clean clone of commit 423a410 | 41 min 13 s | 290.6 | 1981, 436 | SIGNOFF OPEN, every failure on the pending list |
| CI run on a clean clone of commit 85ee17e | 36 min 53 s | 252.0 | 1736, 424 | SIGNOFF OPEN, every failure on the pending list |
| CI run on a clean clone of commit b06ae2a | 40 min 48 s | 281.2 | not recorded here | SIGNOFF OPEN, every failure on the pending list, every figure equal to the run of commit 85ee17e |
| CI run on a clean clone of commit edbe185 | 38 min 02 s | 252.5 | 1748, 473 | SIGNOFF OPEN, every failure on the pending list; the pump at every trim and over 32 dies, the bias over 32 dies, the model's dies from 32, and the logic bench's 1056 gap cases |
| CI run on a clean clone of commit e2d0f89 | 39 min 57 s | 251.0 | 1840, 487 | SIGNOFF OPEN, every failure on the pending list; the switch bench with the tile on the oscillator's own buffer over nine dies |

The runs of this table from commit 6415bd0 to commit b06ae2a are the recorded attempts at the budget on the cut benches, and the two after 423a410 repeat its work. The run of commit edbe185 added the 32 dies of the bias and pump, the pump's match at every trim and the new gap cases, paid for by the seed transients that the operating points replaced, and took about the same CPU. The run of commit 423a410 holds the further cuts of the model, loop, divider and switch benches, and still took more CPU than the run of commit 6415bd0. Commit 85ee17e changed only records and time-outs, so its benches did the same work, and every figure of its run equals that of the run of commit 423a410, but it took 38.6 CPU-minutes less. The pump bench, whose work did not change between the two commits, took 320 to 384 s in it against 257 to 269 s, and the oscillator bench 163 to 359 s against 130 to 290 s. Each bench's own CPU therefore moved by up to two fifths with the machine's load from one run to the next, and two totals can't be set against each other to a few minutes. The machine is a virtual one of 8 cores.

## Each bench

A bench's share is its CPU at one point in the Verification table of the portile architecture. The before column is the bench's CPU at one point on commit 6e65e38, run alone under `/usr/bin/time` as its note gives it. The alone column is the last run of each bench alone at each point that its note gives, on the commit that last changed the bench's work, and the CI columns are `cpu_seconds` from each bench's log in the CI runs of commits 423a410, 85ee17e, edbe185 and e2d0f89, in which eight bench runs shared the machine. For the pump, model, bias and logic benches the alone column is from before the 32 dies and the new gap cases, whose runs alone are in the benches' own notes.

| Bench | Share (s) | Before, commit 6e65e38 (s) | Alone, final code (s) | CI run of 423a410 (s) | CI run of 85ee17e (s) | CI run of edbe185 (s) | CI run of e2d0f89 (s) |
|---|---|---|---|---|---|---|---|
| loop, tt / ss / ff | 900 | 1806 at tt | 1036 / 928 / 1057 | 1340 / 1323 / 1352 | 1185 / 1171 / 1180 | 1196 / 1185 / 1210 | 1084 / 1080 / 1138 |
| model, tt / ss / ff | 600 | 1830 at tt | 1494 / 1249 / 1437 | 2227 / 1765 / 1821 | 1850 / 1447 / 1472 | 1859 / 1496 / 1552 | 1809 / 1456 / 1539 |
| pump, tt / ss / ff | 240 | 618 at tt | 220 / 213 / 236 | 384 / 362 / 320 | 313 / 309 / 291 | 404 / 412 / 362 | 371 / 369 / 333 |
| oscillator, tt / ss / ff at −40 and 125 °C | 180 | 395 and 296 at tt | 212 and 169, 156 and 129, 276 and 270 | 344 and 275, 248 and 163, 359 and 344 | 295 and 248, 220 and 192, 340 and 315 | 248 and 199, 187 and 150, 308 and 299 | 268 and 192, 177 and 134, 301 and 293 |
| divider, ss at −40 and 125 °C | 360 | 483 at 125 °C | 659 and 511 | 680 and 625 | 600 and 569 | 524 and 525 | 475 and 462 |
| switch, tt / ss / ff | 240 | 190 at tt | 256 / 241 / 250 before the oscillator dies, and 399 / 349 / 485 with them in one `signoff sim` a corner beside other runs | 275 / 272 / 287 | 261 / 257 / 261 | 234 / 244 / 239 | 374 / 318 / 443 |
| bias, tt / ss / ff | 120 | 142 at tt | 38 / 42 / 51 | 44 / 54 / 57 | 43 / 47 / 58 | 45 / 46 / 44 | 39 / 39 / 38 |
| flow | 480 | not timed | not timed | 447 | 434 | 374 | 397 |
| logic | 120 | not timed | 78 | 78 | 81 | 156 | 136 |

The benches took 257 and 224 CPU-minutes of the two CI runs, and the faults, which rerun the model bench at tt, the divider bench at ss at both temperatures and the logic bench, and the build about 33 and 28. Each bench's note gives its cuts, its attempts and its figures before and after: `ci-time-loop.md`, `ci-time-model.md`, `ci-time-pump.md`, `ci-time-vco.md`, `ci-time-divider.md`, `ci-time-switch.md` and `ci-time-bias.md`. The switch bench's figure after the change is at 50 steps a cycle of the 6.5 GHz clock, where it ran at about 31 before.

## Time-outs

Each bench's `minutes` must be at least twice its wall time in CI. In the run of commit 423a410 the loop bench took up to 27.6 minutes against 60, the model bench 21.7 at tt against 40 and the pump bench 18.2 at tt against 30, because with the model's three decks a corner the machine ran more threads than cores. The model's time-out is now 50 minutes and the pump's 40, and in the run of commit 85ee17e the loop bench took up to 23.8 minutes, the model bench 18.3 and the pump bench 14.5. Every other bench took at most 12.9 minutes (the divider) against at least 20 in either run, and the bias 1.1 against 10.

## What is still over

In the run of commit e2d0f89 the switch bench took 318 to 443 s against its 240, because it now also runs the tile on the oscillator's own buffer at two bands over nine dies (about 110 s a corner alone, `clock-switch-oscillator-duty.md`). In the run of commit edbe185 the pump bench took 362 to 412 s against its 240, of which the zero-charge phases of 32 dies took about 220 to 250 s (`pump-phases-32-dies.md`), and the logic bench 156 s against 120 with its 1056 gap cases (`ci-time-logic.md`). The model bench runs the same phases job, and its seed transients gave way to operating points.


The model bench is the largest part: its band decks and the noise estimate's ring decks each take more than half its share at tt, every wait left in them is the ring settling or starting, and every cycle after it is read (`ci-time-model.md`, five attempts). The loop bench's settling run is 160 000 steps at its 2.5 ps cap with about 650 transistors and is still settling at 395 ns, and its ten-cycle run holds the step of 50 a cycle (`ci-time-loop.md`, three attempts). The divider's checked cycles alone need about 385 s at its 6 ps step (`ci-time-divider.md`, three attempts). The budget stays open in `signoff/pending` as `ci_time`.
