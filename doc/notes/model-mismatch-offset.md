# Model: a mismatch seed's static offset

## What failed

The fit drew mismatch on the pump alone, and the model took only the worst seed's (up − down)/mean, which it applied by scaling the nominal die's two currents. With the nominal zero-charge phase, a mismatch of 7.5 % moved the model's settled offset by −3.2 ps, while the pump bench, with the bias, the PFD and the pump all mismatched, gave −16 to −20 ps at its worst seed. The bandwidth and phase-margin rows carried the nominal die only, although the pump's current spreads far wider over the seeds than over the corners. No model test set a mismatch, so a swapped sign would have passed.

## Cause

Most of a seed's offset does not come from its unequal currents. The overlap of the two pulses during the reset delay gives only τ·(I_up − I_dn)/I_dn, about 4 ps at 7.5 % and 50 ps, and the rest comes from the PFD's and the steering's own offsets, which only the seed's own zero-charge phase holds.

The model also counted the overlap in a way that did not match its table. It added −I·φ0 at the end of each pair of pulses, with I the mean current and φ0 the measured zero-charge phase, on top of pulses that already carried the unequal currents. The measured φ0 holds that overlap already, so the loop settled τ·(I_up − I_dn)/I_dn away from φ0, 0.5 ps at the nominal die at tt and about 4 ps at a seed of 7.5 %.

## Fix

The fit draws every device of the cells over seeds 1 to 8 with the mismatch writer, as the pump bench does, and measures each seed's currents at 0.20, 0.35 and 0.50 V and its zero-charge phase. It passes the seeds of lowest and highest down current and of largest zero-charge phase as dies, each with its own currents and phase. The model's correction at the end of the pulses is now the negative of the pulses' own net charge at φ0, so that every die settles at its own φ0, and `model_rows` takes its three loop rows over the nominal die and the dies. Known-answer tests set a 10 % mismatch with a reset delay of 50 ps: the pulses alone settle at −5.0 ps, and a die settles at its own φ0 of 0, −16 and +9 ps.
