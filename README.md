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

## Results

All figures below come from the CI run of commit 056dc4b on a clean clone, which ran `signoff run signoff/portile.toml` with every bench of the configuration (the oscillator, divider, pump, switch, model, loop, logic and flow benches) and the three planted faults, all caught, and ended SIGNOFF OPEN in 40 minutes 49 seconds on 8 cores. The transistor figures come from the schematic with stated wire loads, the model's from the loop model fitted at each corner. Rows that run at both ends of temperature give −40 °C / 125 °C.

| Row | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| band_low: lowest frequency in the window (GHz) | 1.81 / 1.68 | 1.10 / 1.03 | 3.01 / 2.76 | ≤ 3.25 | oscillator bench |
| band_high: highest frequency in the window (GHz) | 11.38 / 10.26 | 8.20 / 7.54 | 15.33 / 13.60 | ≥ 6.5 | oscillator bench |
| band_overlap: least overlap of adjacent bands (%) | 18.7 / 17.6 | 17.9 / 17.0 | 20.1 / 18.5 | ≥ 3 | oscillator bench |
| divider_range: every N counts right up to (GHz) | | 9.6 / 9.6 | | ≥ 7.8 at ss (stretch 8.4) | divider bench, worst of nominal and five seeds |
| reference_spur, worst of eight mismatch seeds (dBc) | −69.2 | −67.0 | no figure | ≤ −35 | pump bench, in `signoff/pending` |
| switch_pulse, worst of 30 mismatch cases (%) | 48.9 | 48.0 | 49.0 | ≥ 45 | switch bench |
| bandwidth_low (MHz) | 8.35 | 7.74 | 8.41 | ≥ 6 | model |
| bandwidth_high (MHz) | 10.04 | 9.82 | 10.49 | ≤ 15 | model |
| phase_margin, with the sampling delay (deg) | 64.1 | 62.0 | 63.8 | ≥ 50 | model |
| relock from N = 26 to N = 13 with the search (µs) | 2.34 | 2.72 | 2.19 | ≤ 3 | model with the Verilated logic |
| jitter, 10 kHz to 125 MHz at 6.5 GHz, an estimate (ps) | 1.37 | | | ≤ 4 (stretch 3) | model, from device noise and sensitivities |
| power at 6.5 GHz, divider and switch included (mW) | 1.26 | 0.85 | 1.87 | ≤ 20 at tt | ten cycles of the whole PLL on transistors |
| lock_typical and lock_corners | locked | locked | locked | locks | settling run |
| model_agreement on the 200 ps phase step (%) | 2.0 | 1.2 | 5.1 | ≤ 20 | model against the settling run |
| phase_offset, untrimmed, `div` after `ref` (ps) | 1.73 | 3.13 | 2.51 | reported | settling run, last ten cycles |

| Closed-loop detail | tt | ss | ff | Limit |
|---|---|---|---|---|
| Largest phase error over the last 20 reference cycles (ps) | 3.28 | 4.54 | 3.04 | within ±10 |
| Difference of the means of the window's two halves (ps) | 0.95 | 0.94 | 0.33 | within 1 |
| Ten cycles on transistors from `div` 20 ps late: first and tenth error (ps) | 19.2, 2.6 | 19.1, 6.5 | 18.9, 0.9 | shrinks, exact count |
| Ten cycles on transistors from `div` 20 ps early: first and tenth error (ps) | −20.7, 2.4 | −20.9, 6.8 | −21.1, 2.2 | shrinks, exact count |
| Band code and preset `vctrl` (V) for 6.5 GHz | 16, 0.360 | 1, 0.324 | 46, 0.343 | |
| Oscillator gain at that band (GHz/V) | 4.27 | 4.40 | 4.30 | |
| Static offset of the pump bench, nominal and worst seed (ps) | 2.18, −16.2 | 2.01, −20.0 | no figure | |
| Divider's modulus-control slack at 7.8 GHz, nominal and worst seed (ps) | | 210.1, 208.1 / 203.6, 201.2 | | |
| Switch's hand-over from a stopped PLL clock (reference cycles) | 2.22 | 2.22 | 2.21 | |

The logic's rows were met as before (0 of 94 failed cases of the Verilator bench, no unknown output after reset in Icarus, routed with no violation and positive setup and hold slack at the slow and fast library corners). Three planted faults come with the parts that they test (`tests/faults/`): the reference monitor sampling a toggle (logic bench), the pump's unit leg at half its fins (greatest bandwidth) and the OR latch drawn with matched halves (divider range). On ASAP7 no analog block is drawn, so the layout fault of the specification has no layout to act on.

The loop runs in the specification's two-run form at every corner (`doc/notes/loop-cpu-time.md`): the lock, the settling and the offset come from the settling run, with the bias, PFD, pump, filter and lock window as transistors and the oscillator and divider as a phase integrator fitted at the corner, and the ten-cycle rows and the power from the whole PLL on transistors. The bandwidth and the phase margin are taken over every N from 13 to 26 and every band whose curve reaches N × 250 MHz within 0.20 to 0.50 V. The jitter is an estimate from device noise at the cycle's bias points and impulse sensitivities from charge kicks (`doc/notes/noise-estimate.md`). `doc/plots/tuning.png` shows the bands at both ends of the window at every corner and both ends of temperature, from the oscillator bench runs named in `doc/notes/vco-bench-cpu.md`. `doc/plots/phase_noise_tt.png` and `doc/plots/lock_tt.png` are from the CI run of commit 1bf66ff, before the bias, the pump's steering and the switch changed, and `doc/datasheet.md` is generated from that same run.

What is not met stands in `signoff/pending`: the reference spur at ff, where mismatch leaves the bias in its zero-current state (`doc/notes/bias-mismatch.md`), the model's supply and temperature cases, the ring's drift, `vmid` at the fast and hot crossing with low supply, and the parts of the crossing and doubled-wire sweeps that were not run. `doc/crossings.md` and `doc/wires2x.md` give those sweeps as far as they ran.

## Using it

You run the closed loop at one corner with

    make loop CORNER=ss

which searches the band that gives 6.5 GHz on the oscillator with its loads, presets the band and `vctrl` from a short run of the whole PLL, and closes the loop at N = 26 from a 200 ps phase error. Because the whole 400 ns run on transistors does not fit in 30 minutes at any corner, the bench runs the specification's two runs in its place (`doc/notes/loop-cpu-time.md`): a settling run with the oscillator and divider fitted at the corner, and ten cycles of the whole PLL on transistors from `div` 20 ps late and 20 ps early. `make loop CORNER=ss LOOP_FORM=whole` runs the whole PLL on transistors for 400 ns instead, in about half an hour. The bench prints the CPU time of each part, and compares the model with the transistor run.

You run the logic's benches and its flow with

    make logic

which runs the Icarus reset test, the Verilator bench around the loop model, and the OpenROAD flow. You fit the loop model at one corner and print its rows with

    make model CORNER=ff

which builds the model and runs its tests, measures every block at the corner (`benches/fit.sh`: the oscillator's bands, the pump with eight mismatch seeds, the PFD, the divider, the lock window, the hold, the header's settling, the supply pushing and the drift), and runs the model for the bandwidth, the phase margin, the relock and the review's cases. At tt it also estimates the jitter from device noise (`benches/noise.sh`). You run each block's bench at one corner with

    make blocks CORNER=ss

which runs the oscillator bench (every band at both ends of the control window, with the prescaler, the switch and the tile as loads), the divider bench (every N up the ladder from 3.25 to 9.6 GHz through the oscillator's own buffers, and five mismatch seeds at 7.8 GHz), the pump bench (the spur at lock from the ripple and the oscillator gain of the corner, and the static phase offset over eight mismatch seeds) and the clock switch bench (hand-overs at swept phases over 30 mismatch cases, and the hand-over from a stopped PLL clock). Each runs at both ends of temperature where its rows do. The divider's rows are set at ss, and at tt and ff the divider bench aborts at −40 °C (`signoff/pending`).

Two sweeps are run once, outside CI, and their tables are committed with their generators:

    make crossings JOBS=8
    make wires2x JOBS=8

The first runs each block's shortest bench at the crossings that the specification's ranges allow (`doc/crossings.md`), and the second runs every bench with its wire loads doubled and tabulates how each row's margin moves (`doc/wires2x.md`). On ASAP7 no analog block is drawn, so the doubled wire loads are the project's layout step, and the specification's layout fault has no layout to act on. `make datasheet` writes `doc/datasheet.md` and redraws its plots from the last `signoff run` in the tree.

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
| `doc/` | `datasheet.md` and its generator, `crossings.md` and `wires2x.md` with theirs in `benches/`, `design_review.rst`, `registers.md`, `notes/` of design failures and `plots/` |
| `tests/cases/`, `tests/faults/` | Inputs that the project writes for its own tests, and planted faults |
