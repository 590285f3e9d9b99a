# CPU time of the pump bench

The pump bench took 618 s of CPU at tt against its share of 4 minutes. It found the band and the oscillator gain at a step of 2 ps, measured the pump's currents at three levels of the window, and then, for the nominal die and each of seeds 1 to 8, found the phase of zero net charge on a ladder of seven offsets after two cycles at its centre (37 ns at 5 ps) and ran the ripple with the filter free over five cycles (21 ns at 2 ps). The last two cycles gave the ripple.

## Attempts

Each attempt was timed with `/usr/bin/time` around `signoff sim signoff/portile.toml pump --corner tt`, one bench at a time. The parts come from the bench's own log.

| Commit | What changed | Oscillator (s) | Window (s) | Nominal (s) | Seeds 1 to 8 (s) | CPU (s) |
|---|---|---|---|---|---|---|
| 6e65e38 | none (before) | 52 | 53 | 58 | 454 | 618 |
| 9c48395 | no window currents or nominal ripple, five-offset ladders with no lead-in cycle, ripple from the first two cycles, oscillator at 50 steps a cycle | 39 | | 13 | 208 | 262 |
| cdaab8b | zero-charge phase from pairs of offsets, each next pair extrapolated from the last | 40 | | 6 | 200 | 247 |
| 71bee33 | every pump deck starts from the nominal deck's operating point | 39 | | 6 | 154 | 201 |
| 90e64d4 | band trials bounded by the nearest faster code already run, or with 10 % to spare | 46 | | 7 | 165 | 220 |

The window currents and the nominal die's ripple and spur were read by no row, datasheet line, README line or test, so they were dropped. The row takes the worst of seeds 1 to 8, and the nominal static offset, which the README gives, still comes from the nominal die's ladder.

The first cycle after the operating point already carries the settled charge: on the nominal die at tt it read −0.1506 fC against −0.1480 fC one cycle later, about 0.06 ps of phase, so the ladder needs no cycle ahead of it. The ripple's fundamental over the first two cycles after the release differs from that over cycles 4 and 5 by 0.2 % on the nominal die and 1.6 % on seed 1, within the 5 % between steps of 2 and 1 ps (see the note Pump bench: larger steps abort the ladder and misread the ripple), so the ripple deck ends at 8.5 ns.

The oscillator's sweeps now run at a fiftieth of the period of the fastest level that they should reach, from code 0's period and a fortieth of it a code for the band search, and from the code's frequency at 0.35 V and a gain of 0.65 of it per volt for the gain sweeps, both with 3 % to spare. A sweep that reads a higher frequency than its bound runs again at that frequency's step. At tt the steps were 2.90 and 2.93 ps. The measured frequencies moved by about 0.05 %, which moved the locked `vctrl` from 0.3574 to 0.3584 V.

Each zero-charge phase now comes from two cycles at a time on the same 5 ps grid as before, and a pair that misses is followed by the pair that holds the crossing extrapolated from its two charges. The seeds start from the nominal die's pair. At tt seven of the eight seeds took two pairs.

Every pump deck found its operating point by about 1600 iterations of gmin stepping, which took 2.2 s of the 6.6 s of a pair deck. The bench now writes every node of the nominal deck at its operating point once and gives them to every later deck as `.nodeset`, from which the operating point takes 6 iterations. The nodes so found differ by 24 µV at most (in the pump's sink stack) from those of gmin stepping, and the figures moved by 0.001 ps at most.

## Figures

| Figure | tt before | tt after | ss after | ff after |
|---|---|---|---|---|
| `i_up_ua_020` | 40.877 | dropped | dropped | dropped |
| `i_dn_ua_020` | 41.152 | dropped | dropped | dropped |
| `mismatch_pct_020` | -0.671 | dropped | dropped | dropped |
| `i_up_ua_035` | 42.773 | dropped | dropped | dropped |
| `i_dn_ua_035` | 43.215 | dropped | dropped | dropped |
| `mismatch_pct_035` | -1.028 | dropped | dropped | dropped |
| `i_up_ua_050` | 44.004 | dropped | dropped | dropped |
| `i_dn_ua_050` | 43.684 | dropped | dropped | dropped |
| `mismatch_pct_050` | 0.73 | dropped | dropped | dropped |
| `lock_code` | 16 | 16 | 2 | 47 |
| `lock_vctrl_v` | 0.3574 | 0.3584 | 0.3775 | 0.3571 |
| `kvco_ghz_per_v` | 4.188 | 4.1988 | 4.2462 | 4.1486 |
| `vmid_v` | 0.34955 | dropped | dropped | dropped |
| `static_offset_ps` | 3.096 | 3.112 | 2.994 | 3.622 |
| `static_offset_worst_ps` | 9.521 | 9.511 | 12.63 | 8.135 |
| `static_offset_worst_seed` | 2 | 2 | 2 | 2 |
| `ripple_mv` | 1.2114 | dropped | dropped | dropped |
| `ripple_fundamental_uv` | 26.875 | dropped | dropped | dropped |
| `ripple_second_uv` | 5.9679 | dropped | dropped | dropped |
| `spur_nominal_dbc` | -72.95 | dropped | dropped | dropped |
| `spur_second_dbc` | -92.04 | dropped | dropped | dropped |
| `ripple_worst_mv` | 1.5819 | 1.581 | 1.4678 | 1.9179 |
| `ripple_worst_fundamental_uv` | 37.405 | 37.85 | 22.875 | 76.269 |
| `spur_seed` | 8 | 8 | 7 | 2 |
| `spur_dbc` | -70.08 | -69.96 | -74.23 | -63.97 |
| `cpu_seconds` | not printed (`cpu_s` = 617) | 218 | 211 | 241 |

The ss and ff runs were made once on commit 90e64d4 (`signoff sim signoff/portile.toml pump --corner ss`, and `ff`), one bench at a time, after a run of each on commit 71bee33.

| Corner | Commit | Oscillator (s) | Nominal (s) | Seeds 1 to 8 (s) | CPU (s) |
|---|---|---|---|---|---|
| tt | 90e64d4 | 46 | 7 | 165 | 220.3 |
| ss | 71bee33 | 37 | 7 | 176 | 221.2 |
| ss | 90e64d4 | 38 | 7 | 166 | 213.3 |
| ff | 71bee33 | 76 | 8 | 166 | 252.1 |
| ff | 90e64d4 | 55 | 8 | 178 | 242.2 |

On commit 71bee33 the band search at ff bounded every trial's frequency too low (the estimate from code 0 read 5 % slow there), so each trial ran twice, and commit 90e64d4 bounds a trial by the nearest faster code already run. The same work took 166 and 178 s for the seeds at ff in two runs, so the runs spread by about 5 %. The bench at ff stays 2 s over its 240 s in the last run, and 20 to 40 s under it at tt and ss.

The static offsets and the spur stay within 0.05 ps and 0.3 dB of the bench before the change at tt, and every row keeps its status: the spur is −69.96, −74.23 and −63.97 dBc against −35 at tt, ss and ff (−70.08, −74.02 and −64.22 dBc in the CI run of commit 0616ef3 that the README gives), and the nominal and worst static offsets are 3.11 and 9.51 ps at tt, 2.99 and 12.63 ps at ss and 3.62 and 8.14 ps at ff (3.10 and 9.52, 3.01 and 12.65, 3.62 and 8.11 ps in that run). Most of the change comes from the locked `vctrl`, which the oscillator's step moved by 1 mV at tt.

## 32 dies at every trim

The bench now reads the pump's currents and match at every trim and level over 32 dies from operating points (`benches/pump_dies.sh`), and runs its transients on the nominal die and on one die, the one of largest match at trim 01 and 0.35 V, in place of eight seeds. The nominal die now runs its ripple too, so that the spur is the worse of the two dies. Each run is `/usr/bin/time` around `signoff sim signoff/portile.toml pump --corner CORNER`, one bench at a time, with other branches' benches sharing the machine. The parts come from the bench's own log.

| Corner | Commit | Oscillator (s) | Nominal lock (s) | Dies (s) | Seed or die transients (s) | CPU (s) |
|---|---|---|---|---|---|---|
| ss | 44025eb (before) | 52 | 9 | | 221 (seeds 1 to 8) | 282 |
| ss | c61f271 (first reference mirror) | 64 | 33 | 39 | 45 (nominal ripple and die 1) | 181 |
| tt | c61f271 (first reference mirror) | 62 | 16 | not kept | not kept | 170 |
| ff | c61f271 (first reference mirror) | 69 | 17 | 42 | 39 (nominal ripple and die 1) | 167 |
| ss | e640fe3 | 46 | 15 | 41 | 44 (nominal ripple and die 25) | 146 |
| tt | e640fe3 | 46 | 8 | 43 | 45 (nominal ripple and die 25) | 142 |
| ff | e640fe3 | 66 | 10 | 47 | 34 (nominal ripple and die 25) | 157 |

The log of the tt run on c61f271 was overwritten by the next run before its parts were read, so only its oscillator, its nominal lock and the total (user time from `/usr/bin/time`) are given. The nominal lock at ss takes two pairs, because its crossing moved to about −4 ps, below the first pair's 0 to 5 ps. The operating points of the 33 dies take one deck a die, about 1.2 s each, after about 5 s for the nominal die. Every run is within the 240 s share, and the oscillator's part moved by up to 18 s between runs of the same commit with the machine's load.

Every row keeps its status, and the figures that the datasheet and the README read are still printed.

| Figure | ss before | ss after | tt after | ff after |
|---|---|---|---|---|
| `lock_code` | 2 | 2 | 16 | 47 |
| `lock_vctrl_v` | 0.3775 | 0.3775 | 0.3584 | 0.3571 |
| `static_offset_ps` | 2.994 | −4.009 | 1.612 | 3.163 |
| `static_offset_worst_ps` | 12.63 (seed 2 of 8) | −9.908 (die 25) | 1.612 (nominal, die 25 at −0.805) | 3.163 (nominal, die 25 at 1.777) |
| `ripple_worst_mv` | 1.4678 | 0.58325 | 0.9393 | 1.0027 |
| `spur_dbc` | −74.23 (seed 7) | −81.21 (nominal) | −70.89 (nominal) | −61.51 (die 25) |

The "after" columns are from commit e640fe3. The spur moved at ff from −63.97 to −61.51 dBc, because the worst of eight seeds is replaced by the worse of the nominal die and die 25; it stays far within −35 dBc. The worst die is now chosen from the operating points, as the die of largest match at trim 01 and 0.35 V, which does not pick the die of largest static offset (see the note on the pump's headroom over 32 dies).
