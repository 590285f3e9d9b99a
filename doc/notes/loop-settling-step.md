# Loop: the settling run's time step

## What was tried

The settling run's oscillator and divider are a phase integrator, so the run has no 6.5 GHz cycle to resolve, and a step cap above 2 ps should serve where the PFD's and pump's edges are left to the solver. Five caps were tried on one settling deck at tt, written by the settling-run function of commit d86782c, before the divider's first edge was moved 10 ps to meet the reference's, from the band, gain and preset of the loop bench's run on commit 6e65e38 (band 16, 6.5 GHz at 0.357339 V). Each ran with `ngspice -b` in a scratch folder.

| Cap | Result |
|---|---|
| 20 ps, 15 ps | "Timestep too small" at 3.28 ns and 3.30 ns, during the first PFD pulse |
| 10 ps | "Timestep too small" at 268 ns, at a falling edge of `div` |
| 5 ps | ran, but the offset moved by 1.0 ps and single errors by up to 2.0 ps |
| 2.5 ps | ran, every figure within 0.2 ps of the run at 2 ps |

With a cap of 10 ps or more the solver took steps of the full cap across the PFD's edges, which its truncation error did not shorten, and then failed to converge at any step. A run with the option `chgtol=1e-18`, which brings the charge of a 7 nm node into the error control, still aborted at 20 ps. Neither `itl4=50`, `method=gear`, `trtol` of 1 or 3, nor a pulse source for the reference changed that.

## Check at 2 ps

The same deck at caps of 2 ps and 2.5 ps, read by `loop_measure`:

| Figure | 2 ps | 2.5 ps | 5 ps |
|---|---|---|---|
| `locked` | 1 | 1 | 1 |
| `phase_offset_ps` | 3.054 | 3.057 | 4.069 |
| `settling_ps` | 0.455 | 0.509 | 0.385 |
| `phase_error_max_ps` | 3.792 | 3.848 | 4.655 |
| First error, before the step (ps) | −10.292 | −10.276 | −9.598 |
| First error after the step (ps) | −207.694 | −207.687 | −206.232 |
| Largest difference of any error from 2 ps (ps) | | 0.177 | 1.987 |
| CPU (s) | 575 | 462 | 257 in the bench's own deck |

The bench therefore caps the settling run's step at 2.5 ps. The whole PLL's runs keep 3 ps, 51 steps a cycle at 6.5 GHz.
