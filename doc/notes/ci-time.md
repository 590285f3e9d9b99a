# CI: elapsed time over its 45 minutes

## What failed

`.ci/run` must finish within 45 minutes on 8 cores. On a clean clone of commit 7abe8c4 it took 68 min 30 s, with 2932 s for the benches and 1137 s for the faults, which rerun the model bench at three corners and the divider bench at two.

## Cause

`signoff run` keeps eight bench runs going at once and starts them in the order of the rows in the limits file: the oscillator bench at six points and the divider bench at two first, then the model, pump, switch and loop benches, and the logic, flow and bias benches last. The loop bench is the longest chain of the run. Its band search and preset take about 3 minutes, and its settling run of 400 ns at 2 ps then runs on one thread for 14 to 16 minutes, so the benches end about 20 minutes after the loop's last corner starts. Every run before it holds one of the eight places until it ends, whatever its CPU.

The model bench's fit ran three decks at once at the same priority as every other bench. In the CI run on a clean clone of commit cef9d1c the fit took every core (`fit_cores` from `getconf`, since `nproc` follows the `OMP_NUM_THREADS=1` that signoff sets) at a niceness of 5. Its 24 decks then took about half of the machine from the single-threaded pump and switch benches, so they held their places longer, and the loop bench started at ss and ff only 29 minutes after the benches began. The benches took 3037 s, and for their last 10 minutes only the two settling runs were left.

| Bench runs started (CI run of commit cef9d1c) | Minutes after the benches began |
|---|---|
| oscillator (six points) and divider (two) | 0 |
| model at tt, ss and ff | 6 to 6.5 |
| pump at tt, ss and ff | 7.5 to 12 |
| switch at tt, ss and ff | 12 to 18.5 |
| loop at tt | 20 |
| loop at ss and ff | 28.5 to 29 |
| logic, flow and bias | 30 to 33 |

## Fix

The fit's decks now run at a niceness of 19, so that they take only the cores that the other benches leave. In the CI run on a clean clone of commit fa129d0 the pump and switch benches ended sooner, the loop bench started at ss and ff 19.5 minutes after the benches began, and its three corners ended 35 to 39.5 minutes after. The model bench, whose review cases at tt ended 44 minutes after the benches began, came last, and the benches took 2693 s with the same figures as the run of commit cef9d1c, value for value. Its faults took 799 s, and `.ci/run` ended SIGNOFF OPEN after 59 min 00 s.

## The run of commit 0616ef3

The CI run on a clean clone of commit 0616ef3, with no change to any bench's work since commit fa129d0 beside the reading of the first correction, ran its benches in 2425 s and its faults in 810 s and took 54 min 40 s in all on 8 cores, against 59 min 00 s for commit fa129d0. No run of the same tree was made twice, so how much of the 268 s between the two bench times is the spread between runs was not measured.

## Where the model bench's CPU goes

The model bench at tt was run once on a clone of commit c093bb0 with every ngspice deck timed (`fit_cores=8 signoff sim signoff/portile.toml model --corner tt`, 466 s of wall time alone on the machine). It took 2254 s of CPU, of which the fit's decks took 1904 s, the noise estimate's 287 s and the review cases 45 s. No other corner was timed this way.

| Decks | Count | CPU (s) | Longest (s) | What they simulate |
|---|---|---|---|---|
| `band_CODE` | 12 | 671 | 122 (code 127) | the oscillator with its loads at seven `vctrl` levels, `.tran 2p` for 7.8 to 29.6 ns |
| `seed_*` | 24 | 600 | 46 | the bias, PFD and pump with mismatch, 25 ns, and 49 ns with the ladder at 0.35 V |
| `window_*` | 4 | 311 | 83 | the lock window on its ladder of differences, 73 ns |
| noise `ring_kicked`, `ring_still` | 2 | 206 | 105 | the ring at band 16 with and without 27 charge kicks, `.tran 1p` for 16.6 ns |
| `pump_*` | 3 | 114 | 40 | the nominal pump at three levels, 41 ns |
| every other deck | 75 | 289 | 64 (`target`) | the target search, the header, hold, release, supply, drift, divider, bias and noise points |

In every transient the step stays at its cap all the way (2 ps in the oscillator decks, whose time step caps it, and 5 ps in the pump, seed and window decks), so each deck's CPU follows its simulated length over that cap. The three largest groups hold 72 % of the fit's CPU, and even with all three at zero the bench at tt would keep about 670 s, above the 600 s of the architecture's budget.

## Status

Open. The benches' total CPU of about 275 minutes (from the crossing runs of commit 6f3f7a3: about 25 minutes a corner for the model bench and 27 for the loop bench, 10 for the pump bench, 5 to 8 for each point of the oscillator bench and 8 for each of the divider's) needs 34 minutes of 8 cores, and the faults' reruns of the model bench need about 12 more, so CI cannot reach 45 minutes by ordering alone. The model bench's fit (against 10 minutes a corner in the architecture's budgets), the pump bench (against 5) and the loop bench's settling run are the parts to cut.
