# No operating point for the whole PLL

The first loop decks started from ngspice's operating point. At ff, −40 °C, and at tt once the oscillator's clock buffers had their keepers, every attempt (gmin stepping, source stepping, the transient operating point with and without a supply ramp) ended with NaN node voltages. Each block found its operating point on its own, and the whole PLL at ff found one at 25 °C. The failure needs the oscillator and any block that it clocks (the divider or the switch): the ring has no static state, its buffers sit mid-rail at DC, and the latches behind them are left with many balanced states.

The loop bench therefore starts every transient from stated node voltages (`uic`) and not from an operating point. It sets the supplies, the six ring nodes in a state one stage away from consistent so that the ring starts at once, the header filter's node at the value that a separate operating point of the bias and the oscillator gives, the band capacitors' bottom plates where the ring's mean leaves them, and the loop filter at the preset `vctrl`. Every other node starts at 0 V. The bias and the latches settle before the divider leaves reset at 1 ns, and the pump's disturbance of `vctrl` is over within about 20 ns of the start, long before the lock window at the end of the run.
