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

The closed-loop figures come from transistors (the schematic with stated wire loads), and the logic's from its own benches and flow. The block benches are not in `signoff run` yet, and their rows stand in `signoff/pending`.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Closed loop locks at N = 26, 6.5 GHz, and has settled | yes | yes | yes | locks |
| Form of the loop run | two runs | two runs | two runs | |
| Largest phase error over the last 20 reference cycles (ps) | 2.25 | 2.27 | 1.69 | within ±10 |
| Difference of the means of the window's two halves (ps) | 0.54 | 0.60 | 0.15 | within 1 |
| Untrimmed static phase offset, last ten cycles, `div` after `ref` (ps) | 1.41 | 1.35 | 1.42 | reported |
| Ten cycles on transistors from `div` 20 ps late: first and tenth error (ps) | 19.6, 0.9 | 19.9, 1.6 | 19.0, −0.8 | shrinks, exact count |
| Ten cycles on transistors from `div` 20 ps early: first and tenth error (ps) | −20.3, 2.1 | −20.0, 3.5 | −21.0, 1.4 | shrinks, exact count |
| Power of the whole PLL at 6.5 GHz, divider and switch included (mW) | 1.24 | 0.86 | 1.84 | 20 at tt |
| Band code and preset `vctrl` (V) for 6.5 GHz | 16, 0.360 | 2, 0.377 | 46, 0.346 | |
| Oscillator gain at that band (GHz/V) | 4.27 | 4.25 | 4.31 | |
| CPU time of the two runs (s) | 1188 | 1138 | 1224 | |

The loop runs in the specification's two-run form at every corner (`doc/notes/loop-cpu-time.md`): the lock, the settling and the offset come from the settling run, with the bias, PFD, pump, filter and lock window as transistors and the oscillator and divider as a phase integrator fitted at the corner, and the ten-cycle rows and the power from the whole PLL on transistors. The whole PLL on transistors at ss for 400 ns (`LOOP_FORM=whole`, in the CI run of commit 00fec54, before the form changed and with the earlier tuning leg, filter and PFD) locked and settled with a largest error of 3.9 ps, halves within 0.78 ps, an offset of 2.6 ps, 0.85 mW, and the model within 15.2 % of it.

The loop model's rows come from the model, fitted at each corner from the block runs of `benches/fit.sh`, with the Verilated logic in the loop for the relock. The bandwidth and the phase margin are taken over every N from 13 to 26 and every band whose curve reaches N × 250 MHz within 0.20 to 0.50 V.

| Model figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Least loop bandwidth (MHz) | 8.18 | 7.61 | 8.20 | ≥ 6 |
| Greatest loop bandwidth (MHz) | 9.92 | 9.91 | 10.15 | ≤ 15 |
| Least phase margin with the sampling delay (deg) | 64.2 | 61.8 | 64.0 | ≥ 50 |
| Bandwidth and phase margin at N = 26 in the band that the search keeps (MHz, deg) | 9.39, 64.8 | 9.53, 62.5 | 9.45, 64.1 | |
| Spread of the loop gain over N and bands | 1.23 | 1.33 | 1.26 | 2.0 budgeted |
| Relock from N = 26 to N = 13 with the band search (µs) | 2.34 | 2.59 | 2.32 | ≤ 3 |
| Integrated jitter, 10 kHz to 125 MHz at 6.5 GHz, an estimate (ps) | 1.38 | | | ≤ 4 |
| Model against the transistor loop on the 200 ps phase step (%) | 3.5 | 2.7 | 8.4 | ≤ 20 |
| Review cases missed of 11 | 2 | 3 | 4 | listed in `signoff/pending` |

The ring's tuning leg holds its gain within 0.59 to 0.75 of f per volt over every band and the whole window at the three corners, because a PMOS follower lifts a copy of `vctrl` into one leg that carries the window's low end (`doc/notes/vco-tuning-leg-shifted.md`), and the filter is sized for that gain. The PFD's inputs are buffered, `div`'s more weakly, so that the pump's net charge is near zero with `div` and `ref` in phase and the untrimmed offset stays near 1.4 ps (`doc/notes/pfd-div-delay.md`). The jitter is an estimate from device noise at the cycle's bias points and impulse sensitivities from charge kicks (`doc/notes/noise-estimate.md`), with the reference's noise an assumption. `doc/plots/phase_noise_tt.png` shows it by source, drawn by `doc/plots/phase_noise.gp` from the spectra of the model bench at tt in the same CI run. The model is compared with the settling run at every corner.

| Logic figure | Value | Limit |
|---|---|---|
| Failed cases of the Verilator bench around the loop model | 0 of 94 | 0 |
| Outputs of `pll_ctrl` unknown after reset in Icarus | 0 | 0 |
| Worst setup slack, routed, slow and fast library corners with 5 % derate (ps) | 345.4 | ≥ 0 |
| Worst hold slack (ps) | 20.1 | ≥ 0 |
| Routing violations | 0 | 0 |
| Relock from N = 26 to N = 13 with the band search, model at tt, information only (µs) | 2.46 | |

All of these come from one run of `.ci/run` on a clean clone of commit 1bf66ff, which ran `signoff run signoff/portile.toml` (benches `model`, `loop`, `logic` and `flow`, and the two planted faults, both caught: the pump's unit leg at half its fins moved the greatest bandwidth to 16.25 MHz at tt and 17.61 MHz at ff) in 29 minutes 48 seconds on 8 cores, with other runs on the machine for part of it. The plot `doc/plots/lock_tt.png` shows an older whole run at tt (commit 6183a6e, before the lock window and the pump's hold steering), and was drawn by `doc/plots/lock.gp` from that run's folder.

Some block figures measured while the blocks were designed are in the notes under `doc/notes/`, each with the deck and corner that made it. They are design records and gate nothing.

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
