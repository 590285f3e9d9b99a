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

The results below come from `benches/divider.sp` on the schematic, run one frequency at a time.
The whole ladder in one run takes about 40 minutes of CPU at one corner, and it has not been run in one piece yet.

| Figure | Corner | Value |
|---|---|---|
| Every N counts right at 9.6 GHz | tt 25 C, ss 125 C, ss -40 C | yes |
| Every N counts right at 6.5 GHz | tt 25 C | yes |
| N = 13, 15, 16, 25, 26 count right at 3.25, 5.0 and 10.5 to 15 GHz | ss 125 C, ss -40 C | yes |
| `mc` slack at 7.8 GHz | ss 125 C | 206 ps |
| `mc` slack at 7.8 GHz | ss -40 C | 213 ps |
| Divider supply current at 6.5 GHz, N = 26 | tt 25 C | 0.30 mA (0.21 mW) |
| Latency from `rstb` rising to the first `div` rising edge, N = 26, 6.5 GHz | tt 25 C | 4.4 input cycles |
| `div` high time at 6.5 GHz, N = 26 | tt 25 C | 615 ps, one prescaler cycle of 4 |

The latency depends on where `rstb` rises within the prescaler cycle, so it can be anything from about 0.4 to 5.4 input cycles.
