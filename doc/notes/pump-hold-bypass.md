# Pump: hold bypass moved the source nodes

## What failed

The first repair of hold cut each output with a switch at `vctrl` and added a bypass straight from the source node `sp` and the sink node `sn` into `vdum`, with an always-on twin of the cut switch in the dummy path. In `benches/pump_hold.sp` at ss, `vbp` sat 8.0 to 10.7 mV away from its running value in hold, and the first cycle after release was 0.12 to 0.20 fC away from the settled charge, against the bench's 0.1 fC. At tt the same pump stayed within 0.03 fC.

## Cause

In hold the bypass conducted in parallel with the dummy path even while `up` and `dn` were low, so `sp` and `sn` stood tens of mV from their running values. The amplifier then balanced the source against the sink at a different `vbp`, and after release it slewed back at about 2.5 mV/ns.

## Fix

Hold now moves each output branch after its steering switch from `vctrl` to `vdum` through two equal switches (NP14 and NP16, NN17 and NN19), and the dummy path keeps an always-on twin of the same size (NP15, NN18). Every path from the source or sink to either node passes the same two devices in every state. In the same deck `vbp` moves by 1.7 mV or less at ss and 0.5 mV or less at tt across the release, and the first ten cycles stay within 0.034 fC (ss) and 0.050 fC (tt) of the settled charge.
