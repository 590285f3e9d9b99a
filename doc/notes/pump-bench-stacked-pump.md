# Pump bench: the stacked pump at ss and the bench's time limit

## What failed

With the pump's mirrors stacked for matching (209 transistors against 42, the sink's unit 32 fins by 16 gates and 50 fF on `vdum`) and the bias sized for matching, the pump bench failed at two corners.

At ss the search for the phase of zero charge failed for mismatch seed 7. The ladder centred at 0 ps read a negative net charge up to +15 ps, the ladder centred at +30 ps read a positive one from +15 ps, and the search swung between the two until it gave up at 75 ps. Seeds 1 to 6 gave their phases (−7.5 to +8.9 ps) and spurs (−85.4 to −71.0 dBc), and the nominal die gave +6.4 ps, a ripple of 1.57 mV and −74.0 dBc.

At tt the bench had not finished after its 20 minutes. The oscillator took 96 s of CPU, the window currents 105 s and the nominal lock 124 s, and each mismatch seed took about two minutes on the loaded machine.

## Cause

The crossing of seed 7 lies at the edge that the two ladders share, and the net charge at one offset depends on the cycles before it. The dummy node's 50 fF and the amplifier's 2 pF carry a state from one cycle into the next (see the note on the long sink stacks), so the same offset reads a different charge at the end of one ladder and at the start of the next. This was not checked with a run of its own.

The time grows with the pump's transistors, because every gate of a stack is a device of its own at the bench's step of 2 ps.

## Fix

The sink's stacks were shortened to three gates and the dummy capacitor removed (see the note on long sink stacks), which leaves 144 transistors. On that pump the bench finished at tt and ss. It took 988 s of CPU at tt and 1012 s at ss, near its 20 minutes on a loaded machine. The ladder search was not changed. It can start each ladder with more cycles at its first offset, so that the state of the cycles before it no longer counts.

| Corner | Nominal zero-charge phase (ps) | Worst seed's phase (ps) | Nominal spur (dBc) | Worst seed's spur (dBc) |
|---|---|---|---|---|
| tt | 2.96 | 13.49 (seed 7) | −73.43 | −70.03 (seed 7) |
| ss | 3.22 | 17.91 (seed 7) | −79.32 | −75.00 (seed 1) |
