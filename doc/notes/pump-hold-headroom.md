# Pump: hold switches cost the up source its headroom at ss

## What failed

With the hold switches of 12 fins, the pump deck of the time (`benches/pump.sp`, since replaced by `benches/pump.sh`) at ss (0.665 V, 125 °C) gives a current mismatch of 5.37, 2.05 and −7.96 % at `vctrl` = 0.20, 0.35 and 0.50 V, against 4.32, 1.72 and −1.00 % for the pump before the hold change. The window's budget is 5 %. At tt the same pump gives 1.90, 1.12 and 2.88 %.

## Cause

Every path to `vctrl` now passes a second switch. At 0.50 V and ss the source node `sp` stands at 0.607 V, 58 mV below the supply, and the amplifier holds `vbp` at 0.279 V, the bottom of its range, so the up current falls. At 0.20 V the down side loses a similar share of the sink's headroom.

## Status

This is not fixed. Currents only, at ss, with other switch sizes (up side and down side fins):

| Up, down fins | 0.20 V (%) | 0.35 V (%) | 0.50 V (%) |
|---|---|---|---|
| 12, 12 (in the netlist) | 5.37 | 2.05 | −7.96 |
| 32, 12 | 6.22 | 2.49 | −2.07 |
| 12, 24 | 4.89 | 2.13 | −8.41 |
| 32, 24 | 5.85 | 2.54 | −2.48 |
| 24, 32 | 5.41 | 2.40 | −3.66 |
| 20, 40 | 5.24 | 2.30 | −4.80 |

No size meets 5 % at both ends, because a larger up-side switch also worsens the low end. A repair that needs no series switch gates the steering signals inside the pump with hold (a NAND or NOR on each steering gate, fed from the opposite phase so that every path gets the same delay). It was not built or simulated.
