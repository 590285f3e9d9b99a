# Pump: hold railed the replica amplifier

## What failed

With the first pump, the first cycles after `hold` fell pumped a large net down charge. In `benches/pump_hold.sp` at tt, `vbp` sat at 0.62 to 0.63 V in hold against 0.38 V running. The first cycle after release carried −2.20 fC at zero offset, where the settled charge is −0.26 fC, and −2.12 fC at +20 ps, where it is +0.45 fC. The tenth cycle was still 1.2 to 1.6 fC off, so the loop began acquisition with a down bias that outlasted the first 40 ns.

## Cause

Hold pulled the sink mirror's gate `vbr` to ground. That stopped the sinks and also the tail of the amplifier's NMOS pair, so the amplifier drove `vbp` towards the supply and turned the up source off. After release the amplifier could only slew `vbp` back at the 2.5 mV/ns that its 2 pF compensation allows, and the sinks ran at full current from the start.

## Fix

Hold no longer touches the bias. The sources, the sinks and the amplifier run in hold, and hold moves the currents into `vdum` instead of turning them off, as described in the note on the hold bypass. In the same deck the first ten cycles stay within 0.050 fC of the settled charge at tt and 0.034 fC at ss, and `vbp` moves by 0.5 mV (tt) and 1.7 mV (ss) or less across the release.

| Corner | Offset (ps) | Settled charge (fC) | First cycle (fC) | Worst of cycles 1 to 10 (fC from settled) | `vbp` in hold minus running (mV) |
|---|---|---|---|---|---|
| tt | 0 | −0.269 | −0.224 | 0.046 | −0.2 |
| tt | +20 | 0.550 | 0.590 | 0.040 | 0.3 |
| tt | −20 | −1.062 | −1.012 | 0.050 | −0.5 |
| ss | 0 | −0.301 | −0.272 | 0.028 | −0.8 |
| ss | +20 | 0.435 | 0.443 | 0.009 | 1.1 |
| ss | −20 | −0.986 | −0.953 | 0.033 | −1.7 |

The bench requires every one of the first ten cycles to lie within 0.1 fC of the settled charge (the mean of cycles 21 to 30), which is 2.5 ps of phase at 40 µA.

The price of the two switches in every path is headroom. At tt and 40 µA they add 35 mV at `vctrl` = 0.50 V on the up side and 21 mV at 0.20 V on the down side. The pump deck of the time (`benches/pump.sp`, since replaced by `benches/pump.sh`) at tt gave a current mismatch of 1.90, 1.12 and 2.88 % at 0.20, 0.35 and 0.50 V, against 1.61, 1.14 and 2.78 % before.
At ss the same change puts the mismatch at 0.50 V outside the 5 % budget, which the note on the hold switches' headroom records.
