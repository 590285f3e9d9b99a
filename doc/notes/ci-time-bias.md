# CPU time of the bias bench

The bias bench took 142 s of CPU at tt against its share of 2 minutes. Every die ran two transients, one for each supply ramp, at a largest step of 0.2 ns. The fast ramp ran on for 400 ns after the read of the bias to step the supply by 20 mV either way, and the slow ramp ran past its read for the same 400 ns without reading the steps at all.

## Change

The static figures now come from one DC sweep of every die side by side. The sweep deck holds the nominal die and seeds 1 to 8, each with its own loads and its own supply sense, on one supply swept over the corner's value and 20 mV either side. `vmid`, the three output currents and the supply current are read at the corner's value, and the supply sensitivity from the two ends of the sweep.

A die with mismatch cannot simply be repeated in one deck, because ngspice draws `agauss()` instance by instance, and a second instance would get other offsets than its seed gives it alone. Each seed's offsets are therefore read from the expanded listing (`listing e`) of a deck that holds the die alone under its seed, as the ramp decks do, and written into a subcircuit of its own (`bias_seedN`) with the offsets as numbers. The listing takes about 0.01 s a seed.

If the sweep of a group fails, the group is split in two and each half is run again, down to single dies, so that no die is dropped. A die that fails alone stops the bench. The split was checked once by forcing the whole group to fail: the halves gave the same figures within 0.03 µV.

The ramps still run as transients for seeds 0 to 8, and each deck now ends at the end of its read window (383.5 ns for the 5 ns ramp, 2.075 µs for the 1 µs ramp). The slow ramp runs at a largest step of 1 ns. Seeds 0 and 3 gave the same `vmid` within 1 µV at 0.5 and 1 ns. The fast ramp keeps its 0.2 ns.

## Check against the transients

The sweep's figures were compared once with the transient figures of the same dies, from the bench before the change (the fast ramp and its supply steps, seeds 0 to 8 at tt). They agree within 0.10 µV on `vmid`, within 0.17 µV on `vmid` at the lower and upper supply, and within 6e-7 of each output current. The bench also prints `vmid_ramp_apart_mv`, the largest difference between a ramp's `vmid` and the sweep's for the same die, which was 0.000 at tt.

## CPU time

Each figure is the user and system time of `signoff sim signoff/portile.toml bias --corner CORNER` under `/usr/bin/time`.

| Corner | Commit | CPU (s) | Where it goes |
|---|---|---|---|
| tt | 6e65e38 (before) | 141.8 | 9 fast ramps of about 4.4 s and 9 slow ramps of about 13.7 s |
| tt | 0137af8 | 37.5 | sweep of 9 dies 2.1 s, 9 fast ramps of about 1.9 s, 9 slow ramps of about 2.0 s |
| ss | 0137af8 | 41.5 | |
| ff | 0137af8 | 50.8 | |

The per-deck times were taken by rerunning seed 0's decks alone at tt.

## Figures

| Figure | tt before | tt after | ss after | ff after | Limit |
|---|---|---|---|---|---|
| `vmid_nominal_v` | 0.34952 | 0.34952 | 0.35453 | 0.34469 |  |
| `vmid_mean_v` | 0.34814 | 0.34814 | 0.3532 | 0.34334 |  |
| `vmid_sigma_mv` | 2.744 | 2.744 | 2.541 | 2.839 |  |
| `vmid_min_v` | 0.34442 | 0.34442 | 0.34978 | 0.3394 |  |
| `vmid_max_v` | 0.35253 | 0.35253 | 0.3572 | 0.3479 |  |
| `vmid_spread_mv` | 8.708 | 8.708 | 12.148 | 13.826 | at most 15 |
| `pump_nominal_ua` | 10.014 | 10.014 | 8.4444 | 12.352 |  |
| `pump_sigma_pct` | 1.383 | 1.383 | 1.29 | 1.444 |  |
| `amp_nominal_ua` | 10.004 | 10.004 | 8.4321 | 12.343 |  |
| `amp_sigma_pct` | 1.248 | 1.248 | 1.168 | 1.301 |  |
| `vco_nominal_ua` | 9.9532 | 9.9532 | 8.29 | 12.305 |  |
| `vco_sigma_pct` | 1.05 | 1.05 | 0.923 | 1.125 |  |
| `output_spread_pct` | 4.15 | 4.15 | 3.87 | 4.332 | at most 6 |
| `start_failures` | 0 | 0 | 0 | 0 | 0 |
| `vmid_ramp_apart_mv` | not printed | 0 | 0 | 0 |  |
| `vmid_supply_mv_per_mv` | 0.048 | 0.048 | 0.1129 | 0.0435 | at most 0.05 |
| `vmid_supply_nominal_mv_per_mv` | 0.0465 | 0.0465 | 0.1078 | 0.0422 |  |
| `power_uw` | 142.98 | 142.98 | 126.68 | 172.44 |  |
| `cpu_seconds` | 140 | 36 | 41 | 50 | |

The figures are as `signoff sim` printed them, rounded. At ss and ff every row keeps the figure of the CI run of commit 0616ef3 that the README gives (12.1 and 13.8 mV, 3.87 and 4.33 %, no start failure, 0.113 and 0.044 mV/mV), and `bias_vmid_supply` at ss is still the pending 0.113.

The move to 32 dies adds 24 dies to the sweep and to the listings, not to the ramps.

## 32 dies

The sweep deck now holds the nominal die and dies 1 to 32, and the ramps still run for seeds 0 to 8. At ff the deck of 33 dies failed Newton's method, dynamic and true gmin stepping, and found its operating point only by source stepping, which took 99 s of the bench's 156 s (commit 98f2994). The bench now first runs the nominal die alone to its operating point (0.1 to 0.2 s) and gives its node voltages to every die of a group as `.nodeset`. The deck of 33 dies then converges directly in 5 to 6 s, and its figures agree with the source-stepped ones within 4e-6 of each value. The split into halves was checked again with the first guess, by forcing the deck of 33 dies to fail at tt. The halves of 16 and 17 dies gave every value within 1e-7 of the whole deck's.

| Corner | Commit | What was run | CPU (s) | Where it goes (s) |
|---|---|---|---|---|
| tt | 44025eb (before) | 9 dies at the operating point, seeds 0 to 8 on both ramps | 48.2 | sweep 2.3, 9 fast ramps 24.0, 9 slow ramps 28.2 (rerun by hand, 54 s in all) |
| ss | 44025eb (before) | as above | 61.1 | |
| ff | 44025eb (before) | as above | 56.9 | |
| tt | 98f2994 | 33 dies at the operating point without the first guess, seeds 0 to 8 on both ramps | 58.4 | |
| ff | 98f2994 | as above | 157.1 | sweep 98.9 in source stepping |
| tt | 446cea5 (after) | 33 dies at the operating point from the nominal die's guess, seeds 0 to 8 on both ramps, resized bias | 59.8 | sweep 5.5, guess 0.1, 32 listings 0.1, 9 fast ramps 20.0, 9 slow ramps 23.0 |
| ss | 446cea5 (after) | as above | 60.0 | sweep 6.0, guess 0.1, 32 listings 0.2, 9 fast ramps 21.3, 9 slow ramps 21.4 |
| ff | 446cea5 (after) | as above | 64.6 | sweep 5.1, guess 0.2, 32 listings 0.2, 9 fast ramps 21.3, 9 slow ramps 22.3 |

Each CPU figure is the user and system time under `/usr/bin/time`: of `signoff sim signoff/portile.toml bias --corner CORNER` for 98f2994 and 446cea5, and of the bench script of 44025eb run by hand with the corner's header for the before rows at ss and ff (at tt both ways, 48.2 s through `signoff sim`). The breakdown reruns each deck of the run folder alone. The machine was shared with other runs, and the same work varied by up to a quarter between runs (the after tt decks summed to 62.2 s once and 48.8 s again), which is about what the bench itself reports as `cpu_seconds` (44 to 63 s). Every corner stays within the bias's share of 2 CPU-minutes.
