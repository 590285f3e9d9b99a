# Bias: vmid follows res_scale

## What failed

`vmid` must stay within 0.339 to 0.361 V over tt, ss and ff from −40 to 125 °C and `res_scale` from 0.8 to 1.2. The bias sized for matching holds it at each corner's own `res_scale` (0.345 to 0.359 V), but moves by +10 and −8 mV when `res_scale` goes from 1.0 to 0.8 and 1.2. The operating point with the loads of the bias bench and each corner's supply gave:

| Corner | Temp (°C) | vmid (V) at res_scale 0.8, 1.2 |
|---|---|---|
| tt | −40 | 0.3576, 0.3432 |
| tt | 25 | 0.3603, 0.3424 |
| tt | 125 | 0.3618, 0.3402 |
| ss | −40 | 0.3727, 0.3569 |
| ss | 25 | 0.3777, 0.3587 |
| ss | 125 | 0.3791, 0.3569 |
| ff | −40 | 0.3451, 0.3319 |
| ff | 25 | 0.3459, 0.3293 |
| ff | 125 | 0.3471, 0.3278 |

`vmid` spans 0.328 to 0.379 V. The crossing of small passives at ss and 125 °C (0.379 V) and of large ones at ff and −40 °C (0.332 V) lie outside 0.35 V within 15 mV. The bias before the resizing spanned 0.339 to 0.361 V over the same grid.

## Cause

Every current of the bias scales with 1/R, so the devices run at a current density that follows `res_scale`. Their gate-source voltages then move by n·U_T·ln(1.25), about 6 mV, between `res_scale` 0.8 and 1.0. The voltage on R2 (V_GS of NN8 plus the drop on RD8) moves by +2.9 % and the PTAT voltage on R1 by +2.3 %, because the wide core devices sit near moderate inversion. The output takes V/R2 less half a core current, so the two do not cancel, and `ib_pump`'s I·R moves by +3.0 % at `res_scale` 0.8 (measured at tt and 25 °C: 51.6, 50.1 and 48.9 mV on RN10 at 0.8, 1.0 and 1.2). The wide lvt devices of NN8 and NN9 run at a lower V_GS (0.18 V) than the old 4-fin pair (0.29 V), so the same shift is a larger share of the voltage on R2.

## Attempts

| Attempt | vmid at tt and 25 °C, res_scale 0.8 and 1.2 (V) | Result |
|---|---|---|
| As built (lvt NN8 and NN9, RD8 8.1 kΩ, NP3 at four core currents) | 0.3603, 0.3424 | ±2.6 % |
| NP3 at 4.5 core currents and RD8 of 12 kΩ, a larger resistive share on R2 | 0.3424, 0.3256 around 0.3329 | ±2.5 %, and the temperature drift rose to 23 mV |
| rvt NN8 and NN9, RD8 8.1 kΩ, R2 25.4 kΩ | 0.3599, 0.3451 around 0.3515 | ±2.1 %, but ss rose to 0.370 V at 125 °C |

## Fix

None yet. The spread must come from a voltage on R2 whose share of V_GS is smaller, or from a term that moves the other way with current density, without giving up the matching.
