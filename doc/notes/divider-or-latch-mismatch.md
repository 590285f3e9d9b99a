# Divider miscounts with mismatch at ss, 125 C

## What failed

The first complete run of the divider bench at ss, 125 C counted every N right up to 9.6 GHz without mismatch, and both mismatch seeds of that run failed at 7.8 GHz.
Seed 1 counted 12 input cycles for N = 13, so one divide-by-5 cycle was lost, and it lost the same cycle at 3.25 GHz.
With seed 2 the prescaler stopped in its first cycles: `prescaled` rose once, and `div` never rose twice.
Neither failure depends on speed.

A prescaler-only deck (the prescaler behind `vco_buffer`, `mc` held high or low, `prescaled` loaded with seven counter clock inputs) showed the same at 3.25 GHz.
Over seeds 1 to 20, dividing by 4 and by 5, it miscounted in 5 of 40 runs at ss, 125 C, 1 of 40 at ss, -40 C and 2 of 40 at tt.

## Cause

Every failing run had an OR latch in its one-high state, with one input high and the other low.
The latch then tracks with both outputs pulled low, about 0.37 and 0.15 V at ss, 125 C, and the hold pair has to regenerate from that.
In the failing latches the state flipped while the latch held, with its inputs steady.

The OR side and the NOR side shared one tail node.
With one input high, one OR-side device and one NOR-side device both have their gates high.
When the clock opens the tail, the two devices join `q_p` to `q_n` through the floating tail node, so they work against the hold pair for the whole hold phase.
With the one-fin loads and NOR-side devices offset by 30 to 50 mV, that was enough to flip the state.

The plain latch has no such path, because its inputs are complementary.

## Fix

The NOR side has its own tail device (2 fins), and the OR side's is 4 fins, as in the plain latch.
With only the tail split, one seed of 40 still failed at ss, 125 C: the latch held the right state but regenerated slowly enough for the offsets to turn it.
The hold pair is now 3 fins, with a 4-fin clock device.
The 3 to 1 ratio and the one-fin loads are unchanged.

The same deck with the new latch counts right in all 40 runs at ss, 125 C, at ss, -40 C and at tt.
Each OR latch adds one fin of gate to `clk_n` and one to `clk_p`, so `vco_buffer` is unchanged.
