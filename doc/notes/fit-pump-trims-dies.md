# Fit: the pump at every trim, and the model's dies from 32

## What was wrong

The model scaled trim 01's pump currents by the ideal factors 0.75, 1.25 and 1.5 for trims 00, 10 and 11, although the replica amplifier runs out of range at the larger trims and the nominal die misses the match there. The fit drew the model's three mismatch dies from eight seeds, each run as a pump transient at 0.35 V, with two more transients at 0.20 and 0.50 V for each die that the model took. Eight draws understate a spread by about a third.

## What the fit does now

`benches/pump_dies.sh` runs the bias and the pump of seed 0 (no mismatch) and of seeds 1 to 32 at their operating points, at every trim and at 0.20, 0.35 and 0.50 V, and the fit checks that its file holds each seed, trim and level once with both currents positive. The table takes every trim and level of the nominal die and of the model's dies from it. The dies are chosen at trim 01 and 0.35 V: the lowest and the highest down current, and the largest |up − down|/mean, which stands for the worst zero-charge phase.

The zero-charge phase comes only from a transient, so each chosen die runs the fit's pump deck at 0.35 V once. The deck includes the die's own subcircuits (`dies/die_SEED.sp`, written by `benches/dies.sh` for the operating points), with the offsets as numbers. The nominal deck at 0.35 V still gives `vmid`, the reset delay, the nominal zero-charge phase and the charge in phase, and the nominal decks at 0.20 and 0.50 V are gone.

The die subcircuits carry the same offsets as the old decks of the same seed, because both drew the bias, the PFD and the pump in that order under the seed. With the cells of the model bench's run of commit 44025eb at tt, the die deck of seed 5 gave i_up 37.7668 µA, i_dn 37.7521 µA and a zero-charge phase of −0.824 ps, the figures of that run's `seed_5_0.35`.

## Check of each transient against its operating points

The transient reads its currents 100 to 200 ps into a pulse, and the operating point holds `vbp` at its idle value, so the two methods part by a fixed amount on every die. In the run at tt (`fit_cores=3 signoff sim signoff/portile.toml model --corner tt` on commit 99f37a3):

| Deck | i_up, transient against operating point | i_dn, transient against operating point |
|---|---|---|
| nominal, `pump_0.35` | 42.7736 against 43.1668 µA (−0.91 %) | 43.2150 against 43.1572 µA (+0.13 %) |
| seed 12, `die_12` | 33.6185 against 34.1105 µA (−1.44 %) | 34.3779 against 34.3473 µA (+0.09 %) |
| seed 20, `die_20` | 58.4078 against 58.7311 µA (−0.55 %) | 57.8467 against 57.7762 µA (+0.12 %) |

The fit fails when the nominal deck parts from seed 0 by more than 3 %, or a die parts from its own operating points by more than 2 % beyond the nominal die's gap. The dies above lie 0.53 and 0.36 % from it, and in the runs at ss and ff on the same commit the dies lay at most 0.79 % from it (seed 20 at ss) and the nominal deck at most 0.56 % from seed 0. A deck that ran another die would part by about the dies' own spread, which is 11.4 % (one sigma of the down current at trim 01 and 0.35 V as a share of its mean) at tt over the 32 dies.

## The model's dies at tt

| Die | Seed | i_up, i_dn at trim 01 and 0.35 V (µA) | Zero-charge phase (ps) |
|---|---|---|---|
| nominal | 0 | 43.17, 43.16 | 3.43 |
| `low_die` | 12 | 34.11, 34.35 | 5.73 |
| `high_die` | 20 | 58.73, 57.78 | 3.65 |
| `offset_die` | 20 | as `high_die`, with the largest mismatch (+1.64 %) | 3.65 |

The eight seeds of the old fit gave seeds 5, 6 and 2 (37.75, 48.41 and 47.55 µA down), so the 32 dies reach 9 % lower and 19 % higher currents, and the bandwidth rows widen with them (`doc/notes/ci-time-model.md`). The largest mismatch at trim 01 and 0.35 V is +1.64 % from the operating points, where the transients of the eight seeds gave −2.34 %. The offset die that it picks has a zero-charge phase of 3.65 ps, where seed 2 had 9.61 ps, so the static match does not find the die of the worst phase (`doc/notes/model-bandwidth-high-ff.md`). The old note on operating points of many copies in `doc/notes/ci-time-model.md` found the same shift of the two methods.

## The dies' transients on the resized pump

The first model bench at tt on the resized pump stopped in its die check: the fit's nominal transient read i_up 4.15 % and i_dn 2.69 % below the operating points of seed 0 (40.24 and 40.84 µA against 41.98 and 41.97 µA), past the 3 % that the check allowed for the two methods, and with 6 % allowed die 24 then read i_up 2.32 % further below its operating point than the nominal die did. The transient reads 100 to 200 ps into a one-sided pulse, in which `vdum` loses its current and the replica amplifier slews `vbp`, and the wider up switch makes that larger and different die by die (i_up 3.6 to 6.5 % low at tt and ss). A transient with both sides raised, as in lock, agrees with the operating points within 0.35 % (the note on the pump's headroom over 32 dies). The sink does not depend on the replica loop, and its gap stayed within 0.33 % of the nominal die's on every die run, so the check now judges a die by its down current alone: the nominal die within 6 % (it read 2.7 % at tt and 4.6 % at ss) and every other die within 1 % of the nominal die's gap, in place of 2 % on both currents.
