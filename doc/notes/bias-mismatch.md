# Bias current under mismatch

## What failed

The pump bench draws threshold mismatch for every device of the bias, the PFD and the pump. In the CI run of commit 69ad3ef it printed no figure at ff, because with seed 7 the net charge per cycle stayed near +0.05 fC at every phase offset from −75 to +15 ps, so no phase of zero charge exists. `vmid` at the operating point of that seed is 0.4 mV, and the pump's source and sink nodes sit at `vdum` with no current. The bias is in its zero-current state.

The other seeds show how far the bias moves with mismatch. `vmid`, nominally 0.35 V, lies between 0.010 and 0.511 V over seeds 1 to 8 at tt, 0.059 to 0.459 V at ss and 0.0004 to 0.550 V at ff. The bias of commit be0b5d3, before the CTAT share was changed, spreads alike at tt (0.064 to 0.520 V), so the spread is older than that change.

## Cause

The beta multiplier's current is set by the PTAT voltage across R1, the difference of the gate-source voltages of NN1 (one fin) and NN2 (eight fins), about 54 mV near threshold. The threshold offset of the one-fin device alone has a sigma of 30 mV, so one sigma moves the current by about half. The CTAT share, a difference of two currents, adds to the spread. With seed 7 the offsets leave the core with too little loop gain to leave its zero state, which the start-up leg then does not see.

## Fix

None yet. The core devices must be drawn much wider (the offset falls with the root of the fins), or the PTAT voltage raised, and the start-up leg must sense the running state under mismatch. The pump bench keeps its mismatch on the bias, so `reference_spur` stands in `signoff/pending` until the bias is mended.
