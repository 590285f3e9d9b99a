# portile

portile is a per-tile clock PLL for a many-core accelerator. It multiplies a shared 250 MHz reference by N = 13 to 26 to give each tile 3.25 to 6.5 GHz, and relocks when the tile asks for a new frequency. It is designed at transistor level on the ASAP7 predictive FinFET models at 0.70 V ±5 % from −40 to 125 °C, before layout.

The loop is an integer-N charge-pump PLL. Its feedback divider is a pulse-swallow counter, N = 4P + S, behind a synchronous divide-by-4/5 prescaler of source-coupled flip-flops with the OR gate merged into a latch. A TSPC flip-flop retimes the modulus control, and the program and swallow counters are static CMOS flip-flops.

```
 ref ──┬──► pfd ──up/dn──► pump ──vctrl──┬──► vco ──clk_p/clk_n──► divider ──div──┐
       │     ▲                  filter ──┘     ▲ band[6:0]  │          ▲ p[2:0] s[1:0]
       │     └─────────────────────────────────┼────────────┼──────────┼───────────┘
       │                                       │            │ clk_pll  │
       ├──► logic (rtl/, reference domain) ────┴────────────┼──────────┘
       └──────────────────────────────► clock_switch ◄──────┘ ──► clk_tile
 bias ──► pump, replica amplifier, vco header, vmid
```

The tile clock `clk_tile` drives 20 fF, the load of every switch and power figure below. A larger tile clock tree must be driven through a buffer.

## Results

All figures below come from the CI run on a clean clone of commit e2d0f89 (`.ci/run` with an empty HOME), which ran `signoff run signoff/portile.toml` with every bench of the configuration and the three planted faults and ended SIGNOFF OPEN: every failure is on the list in `signoff/pending`. `doc/results.md` is its record, and `doc/datasheet.md` its datasheet. The transistor figures come from the schematic with stated wire loads, the model's from the loop model fitted at each corner. Rows that run at both ends of temperature give −40 °C / 125 °C.

| Row | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| band_low: lowest frequency in the window (GHz) | 1.81 / 1.68 | 1.10 / 1.04 | 3.02 / 2.76 | ≤ 3.25 | oscillator bench |
| band_high: highest frequency in the window (GHz) | 11.34 / 10.23 | 8.18 / 7.52 | 15.27 / 13.54 | ≥ 6.5 | oscillator bench |
| band_overlap: least overlap of adjacent bands (%) | 18.8 / 17.4 | 17.9 / 17.0 | 20.1 / 17.7 | ≥ 3 | oscillator bench |
| divider_range: every N counts right up to (GHz) | | 9.6 / 9.6 | | ≥ 7.8 at ss (stretch 8.4) | divider bench, worst of nominal and five seeds |
| reference_spur, worse of the nominal die and the die of largest zero-charge phase of 32 (dBc) | −71.81 | −78.45 | −61.62 | ≤ −35 | pump bench |
| pump_match at every trim and level: offset and 3σ of (up − down) / mean over 32 dies, worst (%) | 1.45 | 4.09 | 1.06 | ≤ 5 | pump bench, twelve rows |
| pump_down_spread at every trim: 3σ of the down current over 32 dies, worst level and trim (%) | 6.57 | 5.53 | 7.48 | ≤ 10 | pump bench, four rows |
| pump_static_offset: untrimmed, worse of the nominal die and the die of largest zero-charge phase of 32 (ps) | 8.87 | 10.37 | 8.19 | within ±10 | pump bench, in `signoff/pending` at ss |
| switch_pulse, worst of the hand-overs over 30 mismatch cases and the tile on the oscillator over nine dies (%) | 48.4 | 47.8 | 48.4 | ≥ 45 | switch bench |
| bandwidth_low, nominal die and three mismatch dies (MHz) | 8.56 | 7.92 | 8.56 | ≥ 6 | model |
| bandwidth_high, the same (MHz) | 10.54 | 10.15 | 11.10 | ≤ 15 | model |
| phase_margin, with the sampling delay, the same (deg) | 63.5 | 61.4 | 63.5 | ≥ 50 | model |
| relock from N = 26 to N = 13 with the search, worst of three starts (µs) | 2.46 | 2.59 | 2.46 | ≤ 3 | model with the Verilated logic |
| jitter, 10 kHz to 125 MHz at 6.5 GHz, an estimate with the simulator's default flicker (ps) | 1.37 | | | ≤ 4 (stretch 3) | model, from device noise and sensitivities |
| power at 6.5 GHz, divider and switch included (mW) | 1.33 | 0.91 | 1.95 | ≤ 20 at tt | ten cycles of the whole PLL on transistors |
| lock_typical and lock_corners | locked | locked | locked | locks | settling run and ten cycles on transistors |
| model_agreement on the 200 ps phase step (%) | 12.6 | 12.1 | 13.2 | ≤ 20 | model against the settling run, from the same first error |
| phase_offset, untrimmed, `div` after `ref` (ps) | 1.63 | 0.17 | 1.85 | reported | settling run, last ten cycles, with the oscillator and divider fitted and `div` through the bench's inverters, so the divider's own output edge is not included |
| bias_vmid_spread: offset and 3σ of 32 dies (mV) | 7.1 | 12.8 | 12.4 | ≤ 15 | bias bench |
| bias_output_spread: 3σ of 32 dies, worst output (%) | 2.54 | 2.37 | 2.65 | ≤ 6 | bias bench |
| bias_start: seeds 0 to 8 that fail to start | 0 | 0 | 0 | 0 | bias bench, 5 ns and 1 µs supply ramps |
| bias_vmid_supply, worst of 32 dies (mV/mV) | 0.045 | 0.093 | 0.041 | ≤ 0.05 | bias bench, in `signoff/pending` at ss |

The model's three loop rows are the worst over the nominal die and three dies with mismatch drawn on every device of the bias, PFD and pump. The fit takes the three from 32 dies at trim 01 and 0.35 V: the dies of lowest and of highest pump current, from their operating points, and the die of the largest zero-charge phase, from a transient of every die (`benches/pump_phases.sh`). The die of largest zero-charge phase is paired exactly, and the other dies' phases are estimated from one cycle each to rank them (`doc/notes/pump-phases-32-dies.md`).

| Closed-loop detail | tt | ss | ff | Limit |
|---|---|---|---|---|
| Largest phase error over the last 20 reference cycles of the settling run (ps) | 2.27 | 0.93 | 2.10 | within ±10 |
| Drift of `vctrl` over the settling run's first cycle, before the step (mV) | −0.051 | +0.068 | −0.081 | printed beside model_agreement |
| Ten cycles on transistors from `div` 20 ps late: first and tenth error (ps), `vctrl` change across the first pulse (mV) | 15.3, −3.7, +9.03 | 15.7, −1.2, +9.51 | 14.1, −1.3, +9.73 | shrinks, exact count, change rises |
| Band code and preset `vctrl` (V) for 6.5 GHz | 16, 0.364 | 1, 0.328 | 46, 0.346 | |
| Oscillator gain at that band (GHz/V) | 4.24 | 4.30 | 4.27 | |
| Static offset of the pump bench, nominal die and die of largest zero-charge phase of 32 (ps) | 1.55, 8.87 (die 2) | −0.74, −10.37 (die 16) | 3.20, 8.19 (die 2) | |
| Divider's modulus-control slack at 7.8 GHz, nominal and worst seed (ps) | | 210.1, 208.0 / 203.5, 201.2 | | |
| Switch's hand-over from a stopped PLL clock (reference cycles) | 2.22 | 2.22 | 2.21 | |
| Hold time constant of `vctrl` towards `vmid` (ns) | 65.6 | 99.1 | 40.1 | ≤ 200 at ss |
| Jitter with ten times the default flicker, and with 100 nV/√Hz of white supply noise to 1 GHz (ps) | 1.78, 17.5 | | | datasheet only |

The logic's rows were met: 0 failed cases of the Verilator bench, among them 1056 reference gaps of one to eleven periods in lock at 16 phases, N = 13 and 26 and reference duties of 40 to 60 %, no unknown output after reset in Icarus, routed with no violation, and 346 ps of setup and 20 ps of hold slack at the slow and fast library corners. Three planted faults come with the parts that they test (`tests/faults/`), and the run caught all three: the reference monitor sampling a toggle (logic bench), the pump's unit leg drawn with three fins a gate in place of six (greatest bandwidth at tt) and the OR latch drawn with matched halves (divider range). On ASAP7 no analog block is drawn, so the specification's fault in the layout has no layout to act on.

The loop runs in the specification's two-run form at every corner. The lock, the settling and the offset come from the settling run, with the bias, PFD, pump, filter and lock window as transistors and the oscillator and divider as a phase integrator fitted at the corner. It starts from its operating point and takes the 200 ps phase step as a change of the reference's delay, and the model starts from its first error. The ten-cycle rows and the power come from the whole PLL on transistors, started from `div` 20 ps late with the pump's nodes at their operating point. The bandwidth and the phase margin are taken over every N from 13 to 26 and every band whose curve reaches N × 250 MHz within 0.20 to 0.50 V. The jitter is an estimate from device noise at the cycle's bias points and impulse sensitivities from charge kicks (`doc/notes/noise-estimate.md`). The kit's model cards set no flicker parameters, so its flicker comes from the BSIM-CMG model's defaults, and the ring's supply pushing of 15 GHz/V makes supply noise the largest term when the supply is noisy (`doc/notes/ring-supply-noise.md`).

What is not met stands in `signoff/pending`: `vmid`'s supply sensitivity at ss (`bias_vmid_supply`), the pump's untrimmed static offset over 32 dies at ss (`pump_static_offset`), the band step at ss (`vco_step_ss`), the ring's drift (`vco_drift_budget`), the model's supply and temperature cases (`model_cases`), the ring's regulator (`ring_regulator`), the lock window's own mismatch (`lock_window_mismatch`), CI's time against its 30 minutes and 180 CPU-minutes (`ci_time`: this run took 39 min 57 s on 8 cores and 251.0 CPU-minutes, `doc/notes/ci-time.md`), the divider bench at −40 °C at tt and ff (`divider_bench_cold_step`), the fractional mode (`fractional_mode`), the reference monitor's margin with the wide lock window at 40/60 and 60/40 duty (`monitor_margin_wide`), and the misses of the two sweeps: `vmid` at the crossings (`bias_vmid_crossings`), the lock window's wide width at the passive crossings (`lock_window_crossings`), the operating points that the fit and the loop bench did not find at two crossings (`crossing_fit_operating_point`), the model's agreement with the settling run at ss and −40 °C (`crossing_model_agreement`), and the narrow width with doubled wires at ss (`wires2x_lock_window`). Neither sweep has run on the final tree (`sweeps_final_tree`).

## Using it

You run the closed loop at one corner with

    make loop CORNER=ss

which searches the band that gives 6.5 GHz on the oscillator with its loads, presets the band and `vctrl` from a short run of the whole PLL, and closes the loop at N = 26 from a 200 ps phase error. Because the whole 400 ns run on transistors does not fit in 30 minutes at any corner, the bench runs the specification's two runs in its place: a settling run with the oscillator and divider fitted at the corner, started from its operating point and stepped by a change of the reference's delay, and ten cycles of the whole PLL on transistors from `div` 20 ps late. `make loop CORNER=ss LOOP_FORM=whole` runs the whole PLL on transistors for 400 ns instead, in about half an hour. The bench prints the CPU time of each part, and compares the model with the transistor run.

You run the logic's benches and its flow with

    make logic

which runs the Icarus reset test, the Verilator bench around the loop model, and the OpenROAD flow. You fit the loop model at one corner and print its rows with

    make model CORNER=ff

which builds the model and runs its tests, measures every block at the corner (`benches/fit.sh`: the oscillator's bands, the bias and pump at every trim over 32 mismatch dies, the PFD, the divider, the lock window, the hold, the header's settling, the supply pushing and the drift), and runs the model for the bandwidth, the phase margin, the relock and the review's cases. At tt it also estimates the jitter from device noise (`benches/noise.sh`). You run each block's bench at one corner with

    make blocks CORNER=ss

which runs the oscillator bench (both ends of the control window for every band that reaches 3.25 to 6.5 GHz, band 0 at the top and band 127 at the bottom, with the prescaler, the switch and the tile as loads), the divider bench (every N up the ladder from 3.25 to 9.6 GHz through the oscillator's own buffers, and five mismatch seeds at 7.8 GHz), the pump bench (the spur at lock from the ripple and the oscillator gain of the corner, and the static phase offset over eight mismatch seeds) the clock switch bench (hand-overs at swept phases over 30 mismatch cases, the hand-over from a stopped PLL clock, and the tile on the oscillator's own buffer at the bands for 6.5 and 3.25 GHz, at both ends of the control window, over the nominal die and eight mismatch dies) and the bias bench (eight mismatch seeds started by supply ramps of 5 ns and 1 µs). Each runs at both ends of temperature where its rows do, and `make blocks` runs every one of them even when one fails, and names those that failed. The divider's rows are set at ss, and at tt and ff the divider bench aborts at −40 °C (`signoff/pending`).

Two sweeps are run once, outside CI, and their tables are committed with their generators:

    make crossings JOBS=8
    make wires2x JOBS=8

The first runs each block's shortest bench at the crossings that the specification's ranges allow (`doc/crossings.md`), and the second runs every bench with its wire loads doubled and tabulates how each row's margin moves (`doc/wires2x.md`). Both tables come from runs of commit 620084b, whose counts and misses they give (`doc/notes/sweep-runs-620084b.md`). On ASAP7 no analog block is drawn, so the doubled wire loads are the project's layout step. `make datasheet` writes `doc/results.md`, the record of the last `signoff run` in the tree, and `doc/datasheet.md` with its plots from that same run. It refuses a tree with uncommitted changes.

You run everything that CI runs with

    make test

which builds the measurement tools and the model from source, runs their tests, and then runs `signoff run signoff/portile.toml` at every corner. The register map is in `doc/registers.md`, the model in `model/README.md` and the flow in `flow/README.md`.

## Tools

The project needs these tools on the machine: ngspice with OSDI, the ASAP7 models under `$PDK_ROOT/asap7`, g++, make and patch, Verilator, Icarus Verilog, Yosys with its built-in `read_slang`, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, and `signoff`, the sign-off command. `make datasheet` also needs gnuplot (the Debian package `gnuplot-nox`) and jq, which it installs when they are missing. `signoff` runs the project's benches at each corner of `signoff/portile.limits.toml` and holds each figure to its limit. Its last line alone says what is signed off: only SIGNOFF PASS is. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`, which CI prints, and is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file, with the reason for each size beside the device |
| `benches/` | ngspice decks and their scripts, and `design/` for the behavioural loop that set the filter |
| `rtl/`, `tb/` | Control logic in SystemVerilog, its Verilator bench around the model and its Icarus reset test |
| `model/` | Event-driven loop model in C++, its parameter table and tests |
| `flow/` | OpenROAD flow script and constraints of the logic |
| `measure/` | Measurement tools in C++ and their tests |
| `signoff/` | `portile.toml`, the copy of the locked limits, and `pending` |
| `doc/` | `results.md` and `datasheet.md` with their generators (`results.py`, `datasheet.sh`), `crossings.md` and `wires2x.md` with theirs in `benches/`, `design_review.rst`, `registers.md`, `notes/` of design failures and `plots/` |
| `tests/cases/`, `tests/faults/` | Inputs that the project writes for its own tests, and planted faults |
