# Ring supply noise

With a white supply noise of 100 nV/√Hz from 10 kHz to 1 GHz, the loop model gives the ring's supply share of the jitter as 17.54 ps at tt over 10 kHz to 125 MHz, and 17.59 ps with the estimate of device noise (`jitter_supply_share_ps` and `jitter_with_supply_ps` of `signoff sim signoff/portile.toml model --corner tt`, Brackets of the estimate in `noise-estimate.md`). The architecture's jitter budget gives this supply noise 1.0 ps, and the specification's limit on the jitter is 4 ps. The figures gate nothing, because the specification's row holds device noise alone.

## Cause

The ring runs from the PLL's supply through its header, with no regulator. The fit measures a pushing of 15.19 GHz/V at tt in band 16 at 6.5 GHz, which is 2.34 of f per volt. The share grows in proportion to the pushing, and the loop's bandwidth of 9.5 MHz suppresses only the part below it.

## Fix

None yet. The architecture's regulator holds the pushing to 0.1 of f per volt, 0.65 GHz/V at 6.5 GHz, which would scale the share to about 0.75 ps. Any pushing below about 0.87 GHz/V meets the 1.0 ps budget at this bandwidth. The share must be taken again on the regulated ring, whose pushing above DC must then be measured too, because the model takes the DC value as flat over frequency.

## In the sign-off run of commit 6f3f7a3

With the bias held at its operating point at the start of every deck, the fit gave a pushing of 15.06 GHz/V at tt, and the model gave a supply share of 17.26 ps and 17.32 ps with the device noise's 1.37 ps, and 1.77 ps with ten times the default flicker.
