# Fit: no operating point for a mismatch seed at ff

## What failed

In the sign-off run of commit 1ec7be9 the fit at ff stopped at the pump deck of mismatch seed 8 at 0.50 V: "Transient op failed, timestep too small", after gmin and source stepping had failed, with trouble at the bias's `pd`. The model therefore printed no bandwidth, phase-margin or relock figure at ff.

## Cause

The pump decks start from an operating point, guessed only at the bias's `vgn` and `pg` and the pump's `vbp` and `vdum`. With the offsets of seed 8, at −40 °C where the model bench runs the fast corner, that guess did not lead Newton's method to the running state of the bias's 106 devices.

## Fix

The pump, lock-window and hold decks guess every node of the bias at its operating point without mismatch (`bias_nodeset` in `benches/fit.sh`, from the fit's own `bias_start.op`). With that guess the same deck of seed 8 found its operating point (`vmid` 0.3414 V), and the fit at ff ran all eight seeds (`signoff sim signoff/portile.toml model --corner ff`).

## Limits

The guess is not enough everywhere. In `make crossings` on commit 6f3f7a3 the fit at ss and −40 °C stopped at the deck of seed 4 at 0.20 V with the same "Transient op failed", so the model gave no rows at that crossing (doc/crossings.md). A deck that fails its operating point could retry from a transient with the supply ramped, which was not tried.
At ff with −40 °C and large passives the loop bench stopped at its own deck of the pump's bias (`pump_bias`) for the same reason, so the loop gave no rows at that crossing.
