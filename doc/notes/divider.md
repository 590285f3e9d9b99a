# Feedback divider

The divider counts N = 4P + S input cycles between rising edges of `div`, for P = p2p1p0 from 3 to 6 and S = s1s0 from 0 to 3.
A synchronous divide-by-4/5 SCL prescaler runs at the oscillator frequency.
Behind it, a program counter and a swallow counter of static flip-flops run on the prescaler's output `prescaled`.
A TSPC flip-flop on `clk_p` retimes the modulus control `mc` before it reaches the prescaler.

## Prescaler

Each flip-flop is a master-slave pair of SCL latches. The latches have one-fin PMOS loads in triode with their gates at ground, and they have no tail source.
The rail clock switches the track pair or the hold pair straight to ground, so two devices stand under each load.
The flip-flops are triggered on the rising edge of `clk_p`.

Three flip-flops hold q1, q2 and y.
The first master is an OR latch on q2 and x = not y, and the first slave takes its complement, so q1 = not (q2 or x).
The third master is an OR latch on (not q2) and `mc`.
The OR latch has three-fin devices on its OR side and one-fin devices, gated by the complements, on the other side.
With one input high, the OR side wins 3 to 1.
Each side has its own tail device, because with one input high a shared tail joins the two outputs while the latch holds.
Its hold pair is 3 fins, against 2 in the plain latch, so that it regenerates the one-high state against the loads' offsets.

| `mc` | Prescaler divides by |
|---|---|
| high | 4 |
| low | 5 |

The modulus is decided on the rising edge of `clk_p` three input cycles after q1 rises.
`prescaled` follows q1 through a mirror-loaded SCL-to-CMOS stage and an inverter.

## Counters and modulus-control timing

The program counter is a three-bit Johnson ring. It is loaded with a thermometer code from the pins, and its state 110 is decoded one prescaler cycle early into the `last` flip-flop, whose output is `div`.
`div` is high for one prescaler cycle, and P and S are loaded on the edge that ends it.
The swallow counter is loaded with S ones as a thermometer code and shifts them out through the `mc` flip-flop.
The prescaler therefore divides by 5 in the first S prescaler cycles of each period.

`mc` is launched by the rising edge of `prescaled` and must be sampled by the TSPC on the second rising edge of `clk_p` after the edge that launched `prescaled`.
The bench reports this margin as `mc_slack_ps`, without the TSPC's own setup time.

Reset (`rstb` low) clears every counter flip-flop.
The Johnson ring is then at 110, so `div` rises at the first rising edge of `prescaled` after `rstb` rises.
The first `div` period after reset follows the reset state. Every later period follows the pins.

## Measured results

The divider bench (`benches/divider.sh`) clocks the divider through the oscillator's own buffer cell, `vco_buffer`, whose ring inputs are driven through 100 ohm from sources of the ring's swing and edges.
At each corner, a 4 ns run of the oscillator in band 0 at `vctrl` = 0.50 V, its highest frequency, gives the swing and the mean 20-80 % edge.
The edge keeps its share of the cycle below that frequency, as a ring's edges do from band to band, and its length in ps above it.
Every N from 13 to 26 then runs in one transient at each frequency of the ladder, up to the first miscount.
The pins change two input cycles after a rising edge of `div`, while `div` is high, and every period of `div` is checked against its count.
The period in which the pins change counts one cycle less going into N = 15 and one more coming out of it, because N = 15 (P = S = 3) ends on a divide-by-5 cycle.
A short run to the second edge of `div` after reset places the pin changes.

Seeds 1 to 5 of the mismatch (every transistor of the buffer and the divider, each instance drawn on its own) then run every N at 7.8 GHz.
`f_max_ghz` is the nominal run's result when every seed counts right, and 6.5 GHz, the ladder frequency below 7.8 GHz, when any seed miscounts.
`seeds_failed` counts the seeds that miscount. `worst_seed` is the first of them, or the seed with the least `mc` slack when none does.

| Figure | ss, -40 C | ss, 125 C |
|---|---|---|
| Ring in band 0 at 0.50 V | 8.19 GHz, 0.12 to 0.65 V, 13.4 ps edges | 7.54 GHz, 0.15 to 0.65 V, 15.9 ps edges |
| Every N counts right, nominal, up to | 9.6 GHz | 9.6 GHz |
| Seeds that miscount at 7.8 GHz | 0 of 5 | 0 of 5 |
| `f_max_ghz` | 9.6 GHz | 9.6 GHz |
| `mc_slack_ps` at 7.8 GHz, nominal | 210 ps | 204 ps |
| Least `mc` slack at 7.8 GHz, seeds 1 to 5 | 208 ps (seed 1) | 201 ps (seed 1) |
| `mc` slack at 9.6 GHz, nominal | 162 ps | 156 ps |
| CPU time of the bench | 527 s | 500 s |

At tt, 125 C and ff, 125 C the bench counts every N to 9.6 GHz, no seed miscounts at 7.8 GHz, and it takes 579 and 577 s of CPU.
At tt, -40 C and ff, -40 C it aborts, as the note "Divider bench aborted at a largest step above 7 ps" describes.
`mc_slack_mismatch_ps` is the least `mc` slack over the seeds at 7.8 GHz.
Five seeds screen the prescaler coarsely.
A prescaler-only deck at 3.25 GHz, run over seeds 1 to 20 dividing by 4 and by 5, counted right in all 40 runs at ss, 125 C, ss, -40 C and tt, as the note "Divider miscounts with mismatch at ss, 125 C" describes.
The prescaler draws 0.29 mA at tt, 6.5 GHz (0.30 mA dividing by 5), about the same as before its OR latches changed.

With the OR latch's NOR side drawn like its OR side (the planted fault `tests/faults/or_latch_ratio.patch`), `div` never rises twice at 3.25 GHz, and the bench prints an `f_max_ghz` of 0 at ss, 125 C.

The figures below came from the bench's earlier deck, which clocked the divider from ideal complementary pulses through inverters, one frequency at a time.

| Figure | Corner | Value |
|---|---|---|
| Divider supply current at 6.5 GHz, N = 26 | tt 25 C | 0.30 mA (0.21 mW) |
| Latency from `rstb` rising to the first `div` rising edge, N = 26, 6.5 GHz | tt 25 C | 4.4 input cycles |
| `div` high time at 6.5 GHz, N = 26 | tt 25 C | 615 ps, one prescaler cycle of 4 |

The latency depends on where `rstb` rises within the prescaler cycle, so it can be anything from about 0.4 to 5.4 input cycles.
