# Divider miscounts with mismatch at ss, 125 C

## What failed

The first complete run of the divider bench at ss, 125 C counted every N right up to 9.6 GHz without mismatch, and both mismatch seeds of that run failed at 7.8 GHz.
Seed 1 counted 12 input cycles for N = 13, so one divide-by-5 cycle was lost, and it lost the same cycle at 3.25 GHz.
With seed 2 the prescaler stopped in its first cycles: `prescaled` rose once, and `div` never rose twice.
Seed 2 stopped the prescaler alike at 3.25 and 6.5 GHz.
Neither failure depends on speed, so the bench's figure of 6.5 GHz for a seed that miscounts at 7.8 GHz overstates the range with mismatch at this corner.
At ss, -40 C seed 1 counts every N up to 9.6 GHz.

## Cause

In the stopped state of seed 2, the first master (the OR of q2 and x) held `m1_p` between 0.43 and 0.66 V while q2 was low, and the third flip-flop's master (the OR of not q2 and `mc`) did not resolve.
Its outputs swung 0.29 to 0.52 V and 0.15 to 0.57 V, in place of about 0.13 V to vdd.
The OR latch has one-fin loads and one-fin NOR-side devices, whose threshold sigma is the full 30 mV of the corner.
In the first master of seed 2 the two NOR-side devices drew -51 and -40 mV, and its loads +32 and -20 mV.
The likely cause is that at ss, 125 C the latch's 3 to 1 ratio and the hold pair's gain leave too little margin for offsets of that size. No device has yet been shown to be the one that decides.

## Fix

None yet. The prescaler's sizes are unchanged, and the divider's range at ss, 125 C with mismatch misses the specification's 7.8 GHz.
Wider NOR-side devices and loads, in the same ratio, would shrink the offsets by the root of the fins, at a cost in the clock's load and the latch's current.
