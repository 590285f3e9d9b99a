# Clock switch operating point with mismatch

With `delvtrand` on every device, the operating point of four seeds out of six failed in the switch bench ("Transient op failed, timestep too small") after gmin and source stepping. Without mismatch it converged only through gmin stepping.

The stack nodes between two series devices that are both off have no DC path but leakage, and the flip-flops add bistable loops. Small offsets left the Newton iteration without a solution on those nodes.

The bench sets `rshunt=1e10` and `itl1=500`. The shunt draws at most 70 pA per node, against microamps in every switching gate. Every one of the 30 seeds at tt now converges.
