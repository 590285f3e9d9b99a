# Reference monitor: duty cycle and margin

The monitor's count of reference edges steps on the reference's falling edge and is sampled on the rising edge of `div`. In lock `div` rises with the reference, so at a high share D of the 4 ns period the sample lies (1 − D)·4 ns after one step and D·4 ns before the next. The specification's reference is taken at 40 to 60 % duty, which leaves at least 1.6 ns less the locked phase error.

## What was run

The logic bench (commit f0cbe6f, `signoff sim signoff/portile.toml logic`) runs its gap cases and phase excursions at 50/50, 40/60 and 60/40 and records, while lock is declared, the least time from a rising edge of `div` at the logic to either neighbouring fall of the reference.

| Case | 50/50 | 40/60 | 60/40 |
|---|---|---|---|
| In lock before every gap and every excursion (judged, at least 1 ns) | 1.99 to 2.00 ns | 1.59 to 1.60 ns | 1.59 to 1.60 ns |
| At the peak of an excursion of `div` 1.40 to 1.41 ns early (N = 13 and 26) | 0.59 to 0.60 ns | 0.99 to 1.00 ns | 0.19 to 0.20 ns |
| At the peak of an excursion of `div` 1.42 to 1.43 ns late (N = 13 and 26) | 0.57 to 0.58 ns | 0.17 to 0.18 ns | 0.97 to 0.98 ns |

Every case passed, with no lost-reference flag through the excursions.

## Choice of edges

The RTL keeps its edges, because no other pair does better over 40 to 60 %. A count on the rising edge sampled on `div`'s rise has no margin, and one sampled on `div`'s fall has one prescaler cycle, 0.62 ns at 6.5 GHz. A count on the falling edge sampled on `div`'s fall keeps 1.6 ns less a prescaler cycle. No fixed pair of edges can keep 1 ns through the excursions either, because a sample that moves over 2.86 ns and must stay 1 ns from a step each way needs 4.86 ns of a 4 ns period.

The excursions are not lock. They reach 1.43 ns only with WIDE_SEL at 1, and the lock window's flag is set for as long as they last. A loop that is held locked with WIDE_SEL at 1 can sit up to the wide window's width (680.8 ps at tt) from the reference, which leaves 0.92 ns at 40/60 and 60/40. The fractional mode's monitor will sample on its own edges.
