# Benches: the preset bias moved at the first step

## What failed

In the sign-off run of commit 1ec7be9 (`make test` on this machine, stopped during its faults), three rows of the loop went unmeasured or failed at ss, although the same benches met them at tt:

- The fit at ss measured a header time constant of 2728 ns, against 361 ns at tt, so the model's cold start at every N and the relock cases, which start cold, did not declare lock within 7.5 µs, and the model printed no `relock_us`.
- The loop bench's ten cycles on transistors from `div` 20 ps early did not count as a correction at ss: the error went from −22.8 to +4.8 ps, but `vctrl` rose by 0.33 mV over the first correction, where an early `div` must lower it. The settling run's comparison with the model gave 25.1 % against 20 %.

## Cause

Every transient deck that holds the bias starts with `uic` from the bias's own operating point (`bias_nodes` in `benches/fit.sh`). The devices' own internal nodes, which `.ic` cannot reach, start at 0 V, and their charge at the first step moves the bias off its operating point, from which it takes 22 to 60 ns to recover (doc/notes/bias-start-time.md). In the fit's header runs both runs therefore drifted together with the falling bias, and the fit read their slow convergence as a long time constant. In the ten-cycle run the bias, and the pump's currents with it, were still moving during the first corrections, at ss most of all.

## Fix

`bias_nodes` now holds each node of the bias at its operating point through 20 Ω until 1 ns, released linearly by 1.5 ns, so that the devices' internal nodes charge while the bias is held. The bias then runs at its operating point, as it does on the chip long after power-up. The bias's own start from zero stays the bias bench's.

With the hold, at ss (`signoff sim signoff/portile.toml model --corner ss` and `loop --corner ss`):

| Figure | Before | With the hold |
|---|---|---|
| Header time constant in the fit (ns) | 2728 | 518.4 |
| Header runs 50 mV either side, mean offset at 1.5 to 2.5 ns and 5 to 6 ns (mV) | drifted together | −45.66 and −45.35, +48.92 and +48.59 |
| Header offsets of the fit's band curves at 0.20 to 0.50 V (mV) | −115 to +54 | about +1.5 |
| Ten cycles from `div` early: first and tenth error (ps), `vctrl` change over the first correction (mV) | −22.8, +4.8, +0.33 | −23.0, +4.3, −0.67 |

The ten-cycle figures with the hold are from the deck of that loop run rerun by hand with the hold added. The fit at ff gave a header time constant of 336.4 ns.
