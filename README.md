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

Every figure below comes from transistors (the schematic with stated wire loads), not from a model. The loop model, the logic and the block benches in `signoff run` are not built yet, and their rows stand in `signoff/pending`.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Closed loop locks at N = 26, 6.5 GHz, from a 200 ps phase error | yes | yes | yes | locks |
| Largest phase error over the last 20 reference cycles (ps) | 3.9 | 8.7 | 2.1 | within ±10 |
| Untrimmed static phase offset, `div` after `ref` (ps) | 2.7 | 7.2 | 1.9 | reported |
| Power of the whole PLL at 6.5 GHz, divider and switch included (mW) | 1.20 | 0.85 | 1.76 | 20 at tt |
| Band code and preset `vctrl` (V) for 6.5 GHz | 14, 0.352 | 1, 0.359 | 41, 0.347 | |
| Oscillator gain at that band (GHz/V) | 5.93 | 5.32 | 6.20 | |
| Wall-clock time of the single-threaded 400 ns loop run (s) | 1635 | 1524 | 1706 | 1800 |

All of these come from one run of `signoff run signoff/portile.toml` on commit 6183a6e, bench `loop`, with every block as transistors. The plot `doc/plots/lock_tt.png` shows that run's phase error and `vctrl` at tt, and was drawn by `doc/plots/lock.gp` from the run's folder.

Some block figures measured while the blocks were designed are in the notes under `doc/notes/`, each with the deck and corner that made it. They are design records and gate nothing.

## Using it

You run the closed loop at one corner with

    make loop CORNER=ss

which searches the band that gives 6.5 GHz on the oscillator with its loads, presets the band and `vctrl` from a short run of the whole PLL, and closes the loop at N = 26 from a 200 ps phase error for 400 ns. At tt and ff, where that whole run does not fit in 30 minutes, the bench runs the specification's two runs in its place (`doc/notes/loop-cpu-time.md`). The bench prints the CPU time of each part.

You run the logic's benches and its flow with

    make logic

which runs the Icarus reset test, the Verilator bench around the loop model, and the OpenROAD flow. `make model` builds the loop model and runs its tests. You run everything that CI runs with

    make test

which builds the measurement tools and the model from source, runs their tests, and then runs `signoff run signoff/portile.toml` at every corner. The register map is in `doc/registers.md`, the model in `model/README.md` and the flow in `flow/README.md`.

## Tools

The project needs these tools on the machine: ngspice with OSDI, the ASAP7 models under `$PDK_ROOT/asap7`, g++, make and patch, Verilator, Icarus Verilog, Yosys with its built-in `read_slang`, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, and `signoff`, the sign-off command. `signoff` runs the project's benches at each corner of `signoff/portile.limits.toml` and holds each figure to its limit. Its last line alone says what is signed off: only SIGNOFF PASS is. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`, which CI prints, and is not a sign-off.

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
| `doc/` | `design_review.rst`, `registers.md`, `notes/` of design failures and `plots/` |
| `tests/cases/`, `tests/faults/` | Inputs that the project writes for its own tests, and planted faults |
