# Clock switch: hand-over from a stopped PLL clock

## What failed

With the PLL clock stopped, high or low, a raised `sel_ref` never reached the tile. The tile clock stayed at the stopped level, and a clock stopped high left the tile high.

## Cause

The reference chain sampled a request that was gated by `en_pllb`, and only PLL edges could clear `en_pll`. A stopped clock left `en_pll` set, so the reference chain never saw the request.

## Fix

The reference chain now samples `sel_ref` itself, through an inverter, and its second flip-flop holds the PLL chain in reset for as long as the reference is selected. A running PLL clock has cleared `en_pll` within two of its periods, more than a reference period before that reset arrives, so the reset only clears a stopped chain. `on_ref` is the chain's output gated with `en_pllb`. It rises at the reference's falling edge, or a few gate delays later when the reset clears a stopped chain, so the reference gate always opens with the reference low. A PLL clock stopped high falls at that moment, after a high pulse of several nanoseconds, and the tile then stays low for half a reference period before the first reference pulse.

The stopped hand-over takes the same two reference edges as the normal one. In the bench at ss, the first reference pulse reached the tile 1.6 to 2.2 reference cycles after `sel_ref` rose, and the narrowest pulse after `sel_ref` was the 2 ns low before that reference pulse (1255 % of the PLL period). A lost reference still parks the tile low, because the reference chain then has no clock and `on_ref` stays low once the PLL chain has cleared itself.

An inverter and a gate for `on_ref` take the place of the gate that formed the request, so the switch keeps its four flip-flops. A first version that kept the request gate and added two more flip-flops to reset the PLL chain worked as well, but took four reference cycles and made the bench a quarter slower.
