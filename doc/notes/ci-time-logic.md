# Logic bench: CPU time

The logic bench (`signoff sim signoff/portile.toml logic`) Verilates `rtl/`, builds the testbench around the loop model, runs every case at tt, and runs the Icarus reset test. It has no corners, and its limit is 15 minutes. The gap cases grew from 176 runs to 1056 (both stop levels, N = 13 and 26, and reference duty cycles of 50/50, 40/60 and 60/40), and the phase excursions from 4 to 12. The 16 gaps of one length and N and duty now run one after another in one bench, each from the relock and hand-back of the gap before, so only the first of them pays for the start from power-on reset (about 4.5 µs of the 8 µs that a gap run took). A miss starts the next gap in a fresh bench.

## CPU time

Totals are the user and system time of `taskset -c 6 signoff sim signoff/portile.toml logic` under `/usr/bin/time`, one bench at a time, with other jobs on the machine. The groups are the bench's own `logic bench: GROUP took N CPU-s` lines (`std::clock`), and for the old bench the same timing added to a copy of commit 44025eb's testbench and run on its own.

| Run | Commit | Total (s) | Gap cases (s) | Excursions and offsets (s) | Other cases (s) | Builds and reset test (s) |
|---|---|---|---|---|---|---|
| Before | 44025eb | 86.7 | 32.3 (176 runs) | 9.0 | 8.0 | about 37 |
| After | f0cbe6f | 148.3 | 105.4 (1056 runs) | 10.5 | 9.8 | about 23 |
| After | 71d8338 | 163.7 | 118.2 (1056 runs) | 11.4 | 8.4 | about 26 |

The two runs after the change differ only in comments and documents, so their spread (105 to 118 s for the same gaps) is the machine's load. The build's column is the total less the groups. The bench stays within 2.8 CPU-minutes, about half of the 5 that the new cases were given.

With the planted fault `tests/faults/ref_monitor_toggle.patch` applied to a copy of commit b81c014, `bash tb/logic_bench.sh` took 141.0 CPU-s under `/usr/bin/time` (gap cases 111.4 s) and printed `failures = 7017`, so the fault's rerun of the row costs no more than the bench itself.
