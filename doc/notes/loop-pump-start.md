# Pump's up source too strong at the start of short loop runs

## What failed

In `signoff run` at tt (two-run form), the settling run locked with an offset of 6.3 ps, but of the two ten-cycle runs on the whole PLL only the early one was judged to correct. Both drifted to a phase error near −30 ps: the late run went from +18 ps to −1.6, −14, −23 and −32 ps, the early run from −22 ps to −32 ps. A copy of the late deck with a 0 V source in series with the pump's output, 12 ns at tt, showed the pump sourcing 40 to 58 µA while up and down were both on, a net 2.0 fC of up charge in a reference cycle whose error was −1.6 ps. The settling deck's pump did the same over its first cycles (1.4 fC).

## Cause

Every transient starts with `uic` from the nodes that the bench sets. The gate of the up source, `vbp`, was not among them and started at 0 V, against 0.379 V at its operating point at tt. The replica amplifier slews it through its 2 pF compensation capacitor with a tail of 5 µA, a few millivolts a nanosecond, so for tens of nanoseconds the up source is far stronger than the down sink and each PFD event leaves net up charge. In the 400 ns settling run this dies away before the judged window; in a 45 ns run it is the whole run.

A second fault hid behind it: the divider was released at 1 ns, so the first reference edge lay less than half a reference period after the table's start, where the measurement tools do not pair edges, and the ten judged cycles began one correction late.

## Fix

The loop bench finds `vbp` from the operating point of the bias and the pump at the corrected `vctrl` (deck `pump_bias.sp` in the run's folder) and starts every closed run there. The divider is released at 3 ns. With both, the same two runs at tt (copies of the decks in a scratch folder) went from +20 ps to +8 ps and from −21.6 ps to +10 ps over ten cycles, toward the settling run's offset, with `vbp` within 0.3 mV of its start throughout.

`correction_measure` now takes the control's step over the first judged cycle, the value at the earlier edge of the second pair less that of the first. Its mean over the last cycle less its mean over the first had the wrong sign in both of those runs, because a type-II loop's control returns to its settled value after the first correction.
