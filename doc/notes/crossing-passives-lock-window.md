# Wide lock window at the crossings of passives against transistors

## What failed

The model bench failed at both crossings of the passives against the transistors, because the fit could not measure the lock window's wide width. At ss with `res_scale` and `cap_scale` of 0.8 (0.665 V, 125 °C) `wide` was set at every step of the fit's ladder, from 552 ps up, and at ff with 1.2 (0.735 V, −40 °C) it stayed clear up to 865 ps, the ladder's top. The runs were `benches/crossings.sh --bench model` at ss_small_rc and ff_large_rc on commit 232bf19, with one fit deck at a time.

At ss with small passives the same fit also gave the pump's up and down currents as 37.3 and 48.8 µA at `vctrl` = 0.50 V, against 38.8 and 37.5 µA at 0.20 V.

## Cause

The wide width is the delay of a 200 kohm resistor into a 68-fin gate (`lock-window-wide-spread.md`). The resistor follows `res_scale`, while the gate follows the transistors, so the delay moves with the resistor alone where the two spreads cross. The width lay between 640 and 702 ps at the three corners, and the fit's ladder of 560 to 860 ps holds it only there.

## Fix

No fix has been made yet. The wide width must hold within the ladder at these crossings, for example with a delay whose resistor and capacitor are both passives or both devices. The pump's mismatch at 0.50 V belongs with the window budget already listed in `signoff/pending`.

## In make crossings on commit 6f3f7a3

The wide width's ladder again did not split: at ss with res_scale and cap_scale 0.8 the flag was set from 551.4 and 570.1 ps, and at ff with 1.2 it was still clear at 856.8 and 864.8 ps, so the fit stopped and the model's rows were not measured at either crossing (doc/crossings.md).
