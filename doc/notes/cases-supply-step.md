# Supply steps hand the tile fast periods

## What failed

In the model at tt, with a table from `fit_corner` (pushing 13.57 GHz/V), steps of +35 and −35 mV on the PLL's supply with 10 ns and 100 ns edges were applied to a loop locked at N = 26. The tile saw periods down to 144.35 ps (+35 mV, 10 ns), 150.21 ps (+35 mV, 100 ns) and 151.04 ps (−35 mV, either edge), against the 154 ps limit that the bench judges at 153.8 ps. The loop itself kept to the lock rules. It rode through with the lock window's flag set in 63 to 78 reference cycles, or, at +35 mV with the 100 ns edge, cleared lock on a count miss 0.15 µs after the step and relocked 2.45 µs later. At N = 13 every step passed.

## Cause

The ring pushes about 2.1 of f per volt of its supply, so 35 mV moves it by about 6.8 % within the step's edge. The first fast periods reach the tile before the flag is even sampled, and the flag rule keeps lock through up to 128 flagged cycles. After a down step the loop must win back the phase that the slow ring lost, so the ring then runs up to about 1.9 % fast.

## Fix

None in the logic, because no lock rule can move the tile before the first fast cycle. The architecture already requires every supply move beyond about ±13 mV to come as a voltage-scaling request. The model's case with the same step inside the request's hold passes (relock 2.86 µs after the request, shortest tile period 153.84 ps), and the datasheet must state the rule and the pushing. A circuit fix would feed the ring from a regulated supply so that the pushing itself falls. The two cases stay in `tb/model_cases.sh` as misses.

## At ff

The model bench at ff on the design of commit 39a1ed2 (`signoff sim signoff/portile.toml model --corner ff -j 1`, fit with pushing 13.89 GHz/V) ran the −35 mV steps alone, because +35 mV lies outside the supply range there. With the 10 ns edge the loop at N = 26 cleared lock 0.53 µs after the step and relocked 2.32 µs later with a shortest tile period of 153.83 ps, which passes. With the 100 ns edge it cleared at 0.53 µs and relocked 2.45 µs later, and the tile saw 150.22 ps, so `supply_step_100ns` fails at ff. At N = 13 both steps rode through. The step inside a voltage-scaling request passed (relock 2.86 µs after the request, shortest period 153.83 ps), and the slow supply ramp cleared lock at 34.42 µs and relocked with a shortest period of 153.80 ps, which passes.

## At ss

The model bench at ss on the same design (fit with pushing 15.71 GHz/V) ran the +35 mV steps alone, because −35 mV lies outside the supply range there. At N = 26 the 10 ns edge cleared lock 0.15 µs after the step and relocked 2.58 µs later, with the ring up to 7.06 % fast and a shortest tile period of 143.08 ps. The 100 ns edge cleared at 0.15 µs and relocked 2.70 µs later, with a shortest period of 149.94 ps. At N = 13 both steps cleared lock and relocked. Both cases fail at ss. The step inside a voltage-scaling request passed (relock 2.99 µs after the request, shortest period 153.81 ps). No model bench run at tt was made for these sections.

## In the sign-off run of commit 6f3f7a3

The model bench (pushing 15.06, 14.38 and 13.82 GHz/V at tt, ss and ff) gave these shortest tile periods at N = 26. At tt the +35 mV steps rode through with 143.49 ps (10 ns edge) and cleared lock and relocked with 149.66 ps (100 ns edge), and the −35 mV steps rode through with 152.61 and 150.96 ps. At ss the +35 mV steps cleared lock 0.15 µs after the step and relocked with 143.93 and 150.28 ps. At ff the −35 mV step with the 100 ns edge cleared lock and relocked with 150.11 ps, and the 10 ns edge passed. The steps inside a voltage-scaling request passed at every corner.
