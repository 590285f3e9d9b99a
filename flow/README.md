# Logic flow

The control logic (`pll_ctrl` and the files listed in `rtl/files.f`) goes through the stock OpenROAD-flow-scripts flow on the ASAP7 platform, from synthesis to a routed and filled layout. Synthesis maps it at the slow library corner, and the flow repairs setup and hold at the slow and fast library corners together. The routed design is then timed again at each corner alone, with the flow's extracted parasitics and a derate of 5 % (early 0.95, late 1.05).

The library corners are those of the ASAP7 platform: slow is SS at 0.63 V and 100 °C, fast is FF at 0.77 V and 0 °C. They do not reach the specification's −40 °C and 125 °C, and the Liberty files hold no other corner.

## Running it

You run the flow from the repository root with

    bash flow/run.sh

It needs `FLOW_HOME` set to the OpenROAD-flow-scripts `flow` folder, and `yosys` and `openroad` on the path. Each run empties `build/flow` first and uses two cores. Progress goes to stderr, the flow's own output to `build/flow/flow.log`, and the timing reports of each corner to `build/flow/timing_slow.log` and `build/flow/timing_fast.log`. The script prints three figures on stdout:

| Figure | What it is |
|---|---|
| `setup_slack_ps` | Worst setup, recovery and maximum-delay slack over both corners |
| `hold_slack_ps` | Worst hold and removal slack over both corners |
| `route_violations` | Violations left in the detailed router's final report |

A missing tool or file, a stage that fails, or a figure that cannot be read ends the script with exit status 1 and a message that names the log. The violation count must also agree with the router's own metric, so that a report that was never written cannot count as zero.

## Constraints

The constraints are in `flow/constraints.sdc`, in ps and fF.

| Clock or ports | How they are timed |
|---|---|
| `ref_clk` | 4000 ps, both edges in use (the falling edge samples `wide` and starts `clear`) |
| `div` | 870 ps, the fastest that any band gives at N = 13, high for 270 ps, with the Gray counter on its falling edge and the reference monitor on its rising edge |
| APB inputs and outputs | Input and output delays of 1000 ps against `ref_clk` |
| `por_n`, `wide`, `on_ref` | Bounded to 500 ps into their synchronizers, with no hold check |
| Outputs to the analog blocks | Bounded to 1000 ps from the launching edge, because some come from the `div` domain |
| Crossings between `ref_clk` and `div` | Bounded to one `div` period in each direction with clock latency ignored, with no hold check |

The crossings are not cut with clock groups, so the bits of each Gray count are held within one step of each other.

## Results

One run of `flow/run.sh` on two cores, on the RTL of the commit that gives the reference monitor its short limit in lock, gave these figures.

| Figure | Slow | Fast | Reported |
|---|---|---|---|
| Setup slack (ps) | 346.0 | 466.5 | 346.0 |
| Hold slack (ps) | 49.8 | 20.0 | 20.0 |
| Route violations | | | 0 |

The routed design holds 1308 logic cells, 200 of them registers, besides the tie cells, tap cells and fillers. The worst setup path is the recovery of the monitor's flip-flops, on the rising edge of `div`, from the `div` reset synchronizer on the falling edge, which has the 600 ps low half of `div`. The run took 518 s of wall-clock time on a shared machine.
