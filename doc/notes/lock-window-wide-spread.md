# Lock window: wide width spread with the passives

## What failed

In `benches/lock_window.sp` at ss, the first wide setting did not set `wide` for any difference up to 1.0 ns, against a target of about 0.7 ns.

## Cause

The wide delay was an ideal RC of 100 kohm and 10 fF behind an inverter. Both scale by 1.2 at ss and by 0.8 at ff, so the time constant moves by 1.44 and 0.64 of its typical value, and the delay of the inverters adds to that at ss.

## Fix

The capacitor is now the gate of a 68-fin NMOS with its source and drain at vss, fed through 200 kohm, and the delay is taken on the falling edge of its node, which starts with the channel inverted. In a probe deck of an inverter, the resistor, the gate and an inverter, that edge took 617, 618 and 614 ps at tt, ss and ff with a 64-fin gate, while the rising edge took 335, 395 and 278 ps. The resistor is therefore driven from `late`, which falls when a difference begins, and two inverters restore the polarity. In the bench the wide width now lies between 670.1 and 701.7 ps at tt and ss, and between 640.6 and 671.4 ps at ff, over both signs and the ladder's 30 ps steps.
