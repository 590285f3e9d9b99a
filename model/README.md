# Loop model

The loop model is an event-driven simulator of the PLL at one corner. Time jumps from one event to the next: a reference edge, a half cycle of the ring, a `div` edge, the end of the PFD's reset, the lock window's deadline, or a change that the logic makes. Between events the pump current is constant, so the filter's state is advanced in closed form and the ring's phase is integrated from its gain table over that state. The control logic (`rtl/`) is not part of the model itself. The logic testbench Verilates it and drives it at every event that moves one of its inputs or clocks.

You build the library and the tools with `make -C model`, and run the tests with `make -C model test`. Everything is written under `build/model`.

## Blocks

| Block | What the model does |
|---|---|
| Filter | R in series with C1, C2 across them. A constant current adds charge to C1·vzero + C2·vctrl, and the voltage across R settles with τ = R·C1·C2/(C1 + C2). vctrl stops at ground or the supply while the pump pushes into the rail. |
| Pump | Up and down currents from the table, times the trim (×0.75, ×1.0, ×1.25, ×1.5). Under `hold` both currents go to the dummy and vctrl is tied to `vmid` through the switch resistance that gives the table's hold time constant. Under `pd` no current flows. |
| PFD | `up` rises on the reference, `dn` on `div`. Both fall one reset delay after the later of the two, so each pulse lasts at least the reset delay. |
| Lock window | `wide` is set when one pulse has run alone for longer than the width (60 ps, or 0.7 ns with `wide_sel`), and is cleared by the rising edge of `clear`. |
| Ring | Frequency against vctrl in each band, interpolated between the measured points. Below the lowest point it falls linearly to the measured share at 0 V. Above the highest point it is held, because nothing above the pump's window was measured. `pd` stops the ring. |
| Divider | Counts ring cycles. `div` rises one divider delay after the ring edge that completes the count and stays high for one prescaler cycle of four ring cycles. P and S are loaded on the edge that ends `div`, so N = 4P + S applies from the next period. `div_rstb` clears the count, and the first `div` follows four ring cycles after release. |
| Clock switch | Two cross-coupled enable chains of two flip-flops, each on the falling edge of its own clock, into AND-OR. `on_ref` is the last flip-flop of the reference chain. Power-on reset clears both chains, and a stopped clock never releases its chain. |

The testbench knobs are the ring's scale (to place a target in a chosen band), an offset of the logic's copy of `div` against the PFD's copy, an extra current into vctrl (a static phase error), vctrl pinned at a value, and gaps in the reference.

## Parameter table

The model reads one table per corner, `params/tt.txt` at tt. Each line is `name value unit  # source`, where the unit may carry an SI prefix (`pF`, `uA`, `ps`, `GHz`). Every name must appear exactly once and name its source, and each of the 128 bands needs three or more points named `band_NNN_at_V`. A missing file, an unknown name, a value that is not a number, a wrong unit or a missing entry stops the model with the file and line.

| Parameter | tt | Source |
|---|---|---|
| Filter R, C1, C2 | 6.2 kΩ, 13.5 pF, 0.53 pF | `spice/filter.sp` |
| Pump up and down current at 0.35 V, trim 01 | 41.71 µA, 41.25 µA | `benches/pump.sp` at tt |
| PFD reset delay (shortest pulse) | 49.2 ps | `benches/pump.sp` at tt |
| Divider delay, `clk_p` rising to `div` rising | 54.5 ps | `benches/divider.sp` at tt, cut to 6.5 GHz and N = 26 |
| `vmid` | 0.3505 V | `benches/pump.sp` at tt |
| Hold time constant | 145 ns | Design review of the architecture, T4 |
| Lock window widths | 60 ps, 0.7 ns | architecture budget, not measured |
| Ring at 0 V over ring at 0.35 V | 0.894 | `benches/vco.sp` at tt, band 14 |
| Band curves at 0.20, 0.35 and 0.50 V | 128 bands | `benches/vco.sp` at tt |

The divider delay was read from a single run of the divider bench at 6.5 GHz. The ring's gain in band 14 from the oscillator bench is 4.77 GHz/V over the window, against 5.93 GHz/V measured on the transistor loop near its lock point.

## Tests

`make -C model test` prints each test as it runs and the totals last.

| Test | Known answer |
|---|---|
| Phase step of 200 ps | e(t) = Δ·e^(−ζωn·t)·(cos ωd·t − ζωn/ωd·sin ωd·t) of the second-order type-II loop, within 2 % of the step at every reference edge over 6 µs |
| Frequency step of 0.1 % | e(t) = −(δ/ωd)·e^(−ζωn·t)·sin ωd·t within 2 % of its peak, and vctrl settling lower by δ·f/K |
| Divider | exactly N ring edges between `div` edges for N = 13 to 26, the divider delay after the ring edge, and `div` high for four ring cycles |
| Clock switch | a hand-over both ways between running clocks with no pulse shorter than half the ring's period, and no move to the reference while the ring is stopped |
| Filter | charge I·t and the step I·R·C1/(C1 + C2), steps that add up, the hold's time constant, and the rail |
| Parameter table | the tt table reads, and ten broken tables fail with their file and line |

The response tests use a loop with ωn = 2π·0.5 MHz and ζ = 0.7, far below the reference, so that the sampled loop follows the continuous one. In the last run the phase step differed from its closed form by at most 0.78 ps and the frequency step by 0.61 ps of a 146 ps peak.

You can print the response of the tt loop to a phase step with

    build/model/bin/phase_step model/params/tt.txt 26 14 200

which starts the loop locked at N = 26 in band 14 and prints `div` minus the reference at each reference edge for 1 µs.

## Logic testbench

`bash tb/logic_bench.sh`, run from the repository root, Verilates `rtl/` from `rtl/files.f`, builds it with the model under `build/tb`, and runs every case at tt. It prints each check as it runs and then `failures = N`, the number of failed checks. It exits non-zero only when the bench cannot be built or run, so that the figure is what fails a case. The 94 cases take about 14 s on one core, and the whole script about 23 s with the build.

Every `sync_cell` settles at random. When its `d_seen` moves within 10 ps of its sampling edge, `stage1` is overwritten with the old or the new value, drawn from a fixed-seed `std::mt19937_64`. The bench learns each cell's clock from the edges at which its first flip-flop takes `d`. A move of `wide` caused by the logic's own `clear` at the same edge is not settled at random, because it comes a clock-to-output after the edge.

| Case | Checks |
|---|---|
| Cold start at every N from 13 to 26 | lock within 7.5 µs of power-on reset, vctrl within 0.20 to 0.50 V, the tile on the PLL, no lost-reference flag |
| Target stepped by 0.5 % from 3 % below to 3 % above band 14 | the same checks as a cold start |
| Target in codes 0, 1, 126 and 127, at `vmid` and beyond it | lock in or next to the code, vctrl within the window |
| Target beyond the fastest band | CAL_FAIL, lock never reported, the tile on the reference |
| `div` to the logic offset by −300 to +300 ps | lock held for 20 µs, no lost-reference flag |
| Static phase error of ±30, ±100 and ±300 ps | lock only where the error is inside the window's width |
| Reference lost for 50 ns, 200 ns and 2 µs at N = 26, 1 µs at N = 13, and 2 µs at N = 26 locked at 0.20 V | `hold` within 50 ns of the stop, the tile parked low, relock at the stored N with its trim, the sticky bit, no tile period shorter than 153.8 ps |
| vctrl pinned with the ring 0.5, 1, 2 and 3 % off at N = 13 and 26, both window widths | never locked, or lock cleared within 0.52 µs (the flag rule's 128 cycles and two for the synchronizer) |
| Phase error out of the window for 0.25 µs | lock kept |
| Power-down in lock and during a loss | the tile on the reference before `pd`, or parked during the loss |
| New N during the search and during acquisition, voltage-scaling request, unused address | relock at the new N, the loop held at least 1 µs, an error and no change |
| Step from N = 26 to N = 13 | prints `relock_us` |

The 6.5 GHz period is 153.85 ps, so the tile check uses 153.8 ps to leave the locked clock itself inside the limit of 154 ps. The clock that it guards against, a loop locked at 0.20 V and held at `vmid`, runs near 7.2 GHz (139 ps).

Results of the last run at tt:

| Figure | Value |
|---|---|
| Failed checks | 0 |
| Lock after power-on reset, every N | 4.34 to 4.46 µs |
| Settled vctrl, N = 13 to 26 | 0.344 to 0.387 V |
| Settled vctrl, target stepped across band 14 | 0.334 to 0.375 V |
| `hold` after the reference stops, N = 26 | 44.4 ns (40.4 ns locked at 0.20 V) |
| `hold` after the reference stops, N = 13 | 45.9 ns |
| Shortest tile period through a loss and relock, N = 26 | 153.8 ps |
| Relock from N = 26 to N = 13 (`relock_us`) | 2.46 µs |

The stop is placed 0.5 ns after the last rising edge of the reference. An earlier reference monitor raised `lost` one `div` cycle later than its rule of more than eight quiet cycles, and `hold` then came 50.4 ns after the stop at N = 13, where the ring slows as the pump drives vctrl towards ground. `doc/notes/ref-monitor-quiet-count.md` records it.

The planted fault `tests/faults/ref_monitor_toggle.patch` makes the monitor sample a toggle of the reference. With it applied to a copy of the repository, the monitor reported a lost reference during the search in cold starts at N = 23, 24 and 25, among other cases, and the bench printed `failures = 64`.

## Limits of the model

The model has the tt corner only. The pump's currents do not change with vctrl, the supply and the temperature are fixed, and the header filter's settling after power-up is not modelled. The lock window's widths are budgets, not measurements.
