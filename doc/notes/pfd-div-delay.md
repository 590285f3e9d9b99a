# PFD: the static offset filled the lock rule's ±10 ps

## What failed

In `.ci/run` on a clean clone of commit abde1f9, the settling run at ss did not count as locked: the largest phase error over the last 20 reference cycles was 10.80 ps against ±10 ps, with an offset of 9.78 ps, `div` after `ref`, and the halves within 0.66 ps. The run had settled; its offset alone used the rule's whole width. In the CI run of commit 9c4cd9c the same corner had passed at 9.6 ps with an offset of 8.7 ps, so it had never had margin.

## Cause

The untrimmed static offset is the phase at which the PFD and pump give zero net charge per cycle. The pump deck of `benches/fit.sh` gave 6.3 ps at tt, 8.0 ps at ss and 5.4 ps at ff at `vctrl` = 0.35 V: with `ref` and `div` in phase, the down side delivers more charge, from the steering switches' timing and injection rather than the currents, which differ by only 1.1 to 1.8 % the other way. The offset grows towards the top of the window, and the lifted tuning leg moved the band that the search keeps at ss from code 1 at 0.359 V to code 2 at 0.378 V.

## Fix

Both inputs now pass two inverters, of 2 fins on `ref` and 1 fin on `div`, each node with its wire load, so that `div` reaches its flip-flop later by about the skew. The pump deck of `benches/fit.sh` at `vctrl` = 0.35 V, run on the corner headers and cells of the CI run of commit abde1f9 with this PFD in place of the old one, gave a zero-charge phase of 1.36 ps at tt, 0.46 ps at ss (0.59 ps at 0.378 V) and 2.37 ps at ff, and with the wire loads doubled −0.50 ps at tt and −2.09 ps at ss, where the old PFD gave 7.96 and 10.63 ps. The inverters slow down with the corner as the skew does, which is why one size serves all three, and the wire loads of the two paths offset each other.

Tried on the way, with the same deck:

| `ref` buffer, `div` buffer (fins) | tt | ss | ff |
|---|---|---|---|
| none, 1 without wire loads on its nodes | −0.18 | −0.15 | 0.24 |
| none, 1 with 0.15 fF on each node | not run | −11.02 | not run |
| none, 2 with wire loads | −2.37 | −3.08 | not run |
| 3, 2 with wire loads | 5.16 | 6.38 | not run |
| 4, 2 with wire loads | 5.13 | 5.77 | not run |

The first row went into the loop bench at ss with the 0.15 fF wire load that every node carries added on its two nodes, and the settling run settled at −11.90 ps, unlocked the other way: each 1-fin stage moved by about 5 ps for its 0.15 fF. The pump deck's −11.0 ps at 0.35 V foretold it, as its 8.0 ps had foretold the 9.78 ps of the run that failed first, so the pump deck serves to size the buffers. Two 2-fin inverters on `div` without wire loads gave 1.96 ps at tt and 2.86 ps at ss, and their run at ff stopped in ngspice with "timestep too small".

The buffers add four stages to the two paths into the PFD, which the noise estimate's chains now include: `divider_jitter` rose from 390 to 455 fs at tt, and the jitter estimate from 1.375 to 1.378 ps, in a run of `noise_corner` on the tt table of the CI run of commit abde1f9.
