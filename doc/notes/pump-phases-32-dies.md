# Zero-charge phase of every die

The zero-charge phase is the phase of div after ref at which the pump's net charge per reference cycle is zero, at trim 01 and `vctrl` = 0.35 V. It sets the untrimmed static phase offset, and the model takes the die of the largest |phase| among the 32 mismatch dies as its offset die. Most of a die's phase comes from the PFD's and the steering switches' edges, so the static match of `benches/pump_dies.sh` does not find that die (at tt the die of the largest match gives 3.65 ps, and die 2 gives 9.61 ps).

## Method

`benches/pump_phases.sh` runs the fit's pump deck (`pump_deck` in `benches/fit.sh`) for several dies side by side in one transient. Each die has its own bias, PFD and pump, written with the offsets of `benches/dies.sh` for its seed, and its own filter, its own ref and div drivers (`gate_driven` with `divider_edges`, as in the fit), its own `pd`, `hold` and trim resistors, and its own `vctrl` forced to 0.35 V through 1 Ω. The net charge of a cycle is the integral of the forcing source's current over 4 ns from 0.5 ns before the cycle's edge, as in `cycle_charges`. Every die starts from the nominal die's operating point, renamed, and the step is capped at 5 ps, as in the fit.

The charge bends with the phase by up to a third between offsets 10 ps apart (the nominal die at tt rose by 0.045 fC/ps from −20 to −10 ps and by 0.033 fC/ps from 10 to 20 ps), so only a pair 5 ps apart gives the fit's phase. Only the die of the largest phase matters to the benches, so the script pairs only the dies that can be it:

1. The nominal die runs div 20 ps before and after ref, then three cycles on the fit's 5 ps grid around the crossing, which gives its phase and the charge's slope across its pair.
2. Every other die runs one cycle at the lower offset of the nominal die's pair, and its phase is estimated from that charge and the nominal die's slope. An estimate only ranks the dies.
3. The four dies of the largest estimated phase either way run a pair 5 ps apart around their estimates, narrowed as in the fit where the pair misses. While an estimate still exceeds every paired phase, the next four are paired.

Dies of the same offsets share a deck, four to a deck, and a deck that fails is split in halves down to one die (`dies_split`), which then stops the script. The output has the header `seed zero_charge_phase_ps method` and a line a seed, whose method is `pair` or `estimate`. The largest |phase| of seeds 1 to 32 is always a pair, and the fit and the pump bench refuse the file otherwise.

```
SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_VDD=... bash benches/pump_phases.sh --seeds 0-32 --out phases.txt
```

The pump bench runs its own transients on the die of the largest |`zero_charge_phase_ps`| of seeds 1 to 32 in that file, and the fit takes it as the model's offset die. The script prints its own CPU as `cpu_seconds` on its last line of standard error.

## Check against the fit's deck

The checks below ran the first form of the script, which paired every die in two or three passes (about 690 CPU-s a corner).

The fit's method for a die is `seed_ladder` in `benches/fit.sh`: the die's pump deck with a pair of offsets 5 ps apart, moved by extrapolation until it holds the crossing. The table compares it with `pump_phases.sh` on the same cells.

The table compares the two on the cells of the model bench's run at tt on commit ca0d872 (`fit_cores=3 signoff sim signoff/portile.toml model --corner tt`). Dies 12, 20 and 26 are the model's dies of that run, whose `die_SEED` decks are the fit's own. The nominal die's pair was run by hand with `seed_ladder` from `benches/fit.sh` on the same cells, because the fit's nominal deck at 0.35 V reads its phase between offsets 10 ps apart (3.433 ps).

| Die | `pump_phases.sh` (ps) | Fit's pair (ps) | Difference (ps) |
|---|---|---|---|
| nominal | 3.153 | 3.156 | −0.003 |
| 12 | 5.735 | 5.737 | −0.002 |
| 20 | 3.652 | 3.657 | −0.005 |
| 26 | 9.652 | 9.653 | −0.001 |

After the merge of the resized pump (commit e2dfea2), the same check was run by hand at tt on cells written from that tree's `spice/` the way the bench writes them (comments dropped), with `pump_phases.sh --seeds 0-32` and `seed_ladder` for the nominal die and dies 1, 2 and 3:

| Die | `pump_phases.sh` (ps) | Fit's pair (ps) | Difference (ps) |
|---|---|---|---|
| nominal | 1.785 | 1.687 | +0.098 |
| 1 | −2.727 | −2.733 | +0.006 |
| 2 | 9.038 | 9.038 | 0.000 |
| 3 | −1.419 | −1.423 | +0.004 |

Every die agrees within 0.5 ps. The nominal die's hand run started from the nodes of the tree before the merge, which is the likeliest cause of its 0.1 ps.

## Phases at tt

From the same run (`build/signoff/portile.sim.model/spec/model/tt/fit/phases/phases.txt`):

| Seeds | Zero-charge phase (ps) |
|---|---|
| 0 to 7 | 3.153, −1.786, 9.614, −0.209, 4.353, −0.837, −2.083, 9.235 |
| 8 to 15 | 8.508, −3.192, 3.737, 2.010, 5.735, 2.057, 6.130, 3.164 |
| 16 to 23 | −2.409, 3.042, 5.032, 7.228, 3.652, 4.285, 1.612, 3.798 |
| 24 to 31 | 8.466, 3.795, 9.652, 3.871, 1.608, 1.173, 9.177, −3.190 |
| 32 | 2.870 |

The worst die is seed 26 at 9.652 ps, within the transistor loop's ±10 ps, and seed 2 follows at 9.614 ps. All 33 dies found their pair in the second pass except seeds 3, 5 and 21, which took a third.

## Phases at ss and on the resized pump

These were run by hand with `pump_phases.sh --seeds 0-32`, at ss (0.665 V, 125 °C) on the cells of commit ca0d872, and at tt on the cells of commit e2dfea2.

| Seeds | ss, commit ca0d872 (ps) | tt, commit e2dfea2 (ps) |
|---|---|---|
| 0 to 7 | 2.906, −4.633, 12.733, −1.449, 4.280, −2.243, −4.129, 11.986 | 1.785, −2.727, 9.038, −1.419, 0.507, −0.783, −1.543, 6.786 |
| 8 to 15 | 11.357, −6.176, 4.168, 0.779, 5.976, 1.945, 6.430, 2.181 | 5.116, −3.059, 0.191, 1.907, 1.702, 2.906, 5.101, 4.681 |
| 16 to 23 | −5.867, 2.883, 5.010, 8.585, 2.108, 4.206, 0.772, 4.278 | −4.235, 2.573, 5.086, 8.019, 5.123, 1.882, −1.544, 1.508 |
| 24 to 31 | 9.765, 3.995, 12.438, 4.640, 0.405, −0.588, 11.731, −7.160 | 2.133, −0.690, 5.711, 1.119, 1.583, 0.427, 7.227, −2.067 |
| 32 | 2.808 | −0.928 |

At ss on the pump before the merge five dies lie beyond the transistor loop's ±10 ps: seed 2 at 12.733 ps (the worst), 26 at 12.438 ps, 7 at 11.986 ps, 30 at 11.731 ps and 8 at 11.357 ps. On the resized pump at tt the worst is seed 2 at 9.038 ps. The resized pump was not run at ss or ff.

## CPU

The CPU is the script's own `cpu_seconds`, which counts every ngspice run, on a machine shared with other benches.

| Corner | Cells | What was run | CPU (s) |
|---|---|---|---|
| tt | commit ca0d872 | `phases` job of the model bench | 693.1 |
| ss | commit ca0d872 | by hand | 553.6 |
| tt | commit e2dfea2 | by hand | 677.5 |

At tt the first pass took about 230 s (two cycles for 33 dies), the second about 400 s (three cycles) and the third about 35 s (three dies).

## Attempts on the CPU

The script is meant to cost about 120 CPU-seconds a corner. Each attempt below was timed by hand with `/usr/bin/time` on the cells of the model bench's run of commit 99f37a3 at tt, on a shared machine.

| Attempt | Result | Kept |
|---|---|---|
| 1. Step cap of 20 ps and 50 ps in place of 5 ps | "Timestep too small" at the first ref edge (20 ps) and at the PFD's reset on `pd` (50 ps) | no |
| 2. ref and div from PWL sources that follow the tanh edges at 1 ps, whose breakpoints let the step grow between edges, with the cap at 5 ps | 78 s against 20 s for three dies, and the nominal die's charge at 0 ps moved from −0.152 to −0.133 fC (0.4 ps) | no |
| 3. KLU in place of the default solver, four dies a deck | 33.4 s against about 25 s | no |
| 4. Each bias replaced by ideal sources at its outputs, four dies a deck | 19.6 s against about 25 s, and each die would need its own operating point for them | no |
| 5. Dies a deck: 1, 3, 4 and 11, two cycles | 8.8, 6.6, 6.3 and 7.5 s a die | 4 |

A die needs at least two cycles (8.5 ns at 5 ps) for a pair, and about 6 s of CPU for them, so the 33 dies cost at least about 200 s at tt even with a perfect first guess. The budget is not met.
