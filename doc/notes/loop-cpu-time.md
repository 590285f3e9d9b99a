# CPU time of the loop run

The loop bench runs the whole PLL for 400 ns at a step of 2 ps. A 20 ns slice of the first deck, with ngspice's default sparse solver and a start from the operating point, took 96 s of CPU at tt, which put the whole run near 32 minutes. The same deck with the KLU solver took 22 s for 5 ns against 31 s with the sparse solver, so the bench runs with KLU.

The runs of `signoff run signoff/portile.toml` on commit 6183a6e took these wall-clock times for the 400 ns run alone, with the three corners at once on 8 cores and one thread each. The band search, the gain measurement and the preset on the whole PLL added about 8 minutes at each corner.

| Corner | Loop run (s) |
|---|---|
| tt | 1635 |
| ss | 1524 |
| ff | 1706 |

## Search on the oscillator

The band search and the gain now run on the oscillator with its loads (the prescaler with its retiming flip-flop, the clock switch, the tile load, seven inverters standing for the counters' clock pins, and the bias), about 300 devices, at a step of 2 ps over 4 ns. Three trial codes run at once, so that two bits are decided in each round. At tt this found band 14 and 0.3520 V, as the whole PLL had, and the first trial (code 64) ran at 3.0321 GHz on both. The search and the gain took 77 s of wall-clock time at tt, and the preset on the whole PLL (6 ns) about 30 s of CPU.

## Slices with the lock window

The lock window and the pump's hold switches bring the PLL to 600 devices. A 20 ns slice of the loop deck at each corner, with the three corners at once beside other work on the machine, took 87 s (tt), 83 s (ss) and 91 s (ff) of CPU, after a search of about 60 s and a preset of about 30 s. Scaled to 400 ns this is about 1740, 1660 and 1820 s, and with the search and preset about 31, 29 and 32 minutes a corner. The preset's correction of `vctrl` in those runs was +1.05 mV (tt), −0.46 mV (ss) and +2.38 mV (ff).

The whole bench therefore exceeds 30 minutes at tt and ff, and those corners use the specification's two runs in place of the whole loop: a settling run of 400 ns in which the bias, PFD, pump, filter and lock window are transistors and the oscillator and divider are a phase integrator fitted at the corner, and two runs of ten reference cycles on the whole PLL, started from the preset with `div` 20 ps late and 20 ps early, which must show the exact count and a correction of the right sign. At tt the settling run took about 5 minutes and each ten-cycle run about 2 minutes. The ss corner, at about 29 minutes, keeps the whole loop on transistors.

With the pump's start from its operating point (`doc/notes/loop-pump-start.md`), `signoff sim signoff/portile.toml loop` at one corner at a time, beside one other corner's run, printed these CPU times:

| Corner | Form | Search and gain (s) | Preset (s) | Loop runs (s) |
|---|---|---|---|---|
| tt | two runs | 116 | 36 | 704 (three runs at once) |
| ff | two runs | 122 | 36 | 717 (three runs at once) |
| ss | whole | 116 | 25 | 1655 |

The ss figures come from the run before the pump's start was fixed, with the divider released at 1 ns.

## Whole run at ss in CI

In the CI run of commit 00fec54, the model benches and the two-run corners ran beside the ss whole run, and the ss loop bench took 188 s of CPU for the search and gain, 54 s for the preset and 2454 s for the 400 ns run, about 45 minutes, against 1765 s for the same run with the machine less loaded. Its sign-off step took 2962 s, and CI went well past its 45 minutes. The whole bench thus exceeds 30 minutes at ss too, so every corner now takes the two-run form in CI. `make loop CORNER=ss LOOP_FORM=whole` still runs the whole loop on transistors, and that run's figures at ss stand in the README as a recorded result.

## One ten-cycle run

Since commit d86782c the settling run starts from its operating point, so the bench runs one ten-cycle run, from `div` 20 ps late, and the whole bench took 890 s of CPU at tt. `doc/notes/ci-time-loop.md` gives the figures at each corner and what was cut.
