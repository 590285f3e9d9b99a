# Temperature ramps clear lock at ff

## What failed

The model bench at ff (`signoff sim signoff/portile.toml model --corner ff -j 1` with `fit_cores=1`, on the design of commit 39a1ed2, 1264 s of CPU) ramps the temperature by +100 K from −40 °C with the loop locked at N = 26 in its band from the search. The fit gave the ring a drift of −4.970 MHz/K in band 47 at 0.3567 V from −40 to 60 °C (`temperature_drift` in the model's table), so the ramp moves the ring by about 7.6 % of 6.5 GHz. Both ramps cleared lock, and each case requires the loop to hold lock through the ramp.

| Case | Band from the search | Locked off the band centre by the search residual |
|---|---|---|
| `temperature_ramp_10us` | cleared at 10.01 µs, relocked 2.45 µs later, `vctrl` up to 0.726 V, shortest tile period 153.74 ps | cleared and not relocked, `vctrl` up to 0.735 V, shortest period 153.74 ps |
| `temperature_ramp_100us` | cleared at 95.16 µs, relocked 2.45 µs later, `vctrl` up to 0.594 V, shortest tile period 153.82 ps | cleared and not relocked, `vctrl` up to 0.735 V, shortest period 153.83 ps |

## Cause

The architecture gives the drift of a locked loop 4 % of the ±10 % fine range over 100 K (Budgets), and the ring drifts by about 7.6 %. The flat bias holds `ib_vco` nearly constant over temperature, so the ring keeps the drift of its devices (the bias note on `vmid` and temperature gives 7.4 % before the bias change and 7.7 % after in band 46).

## Fix

None yet. The cases stay in `tb/model_cases.sh` as listed misses. A bias current that rises with temperature at the header, or a fine range wide enough for the drift, would be needed.

## In the sign-off run of commit 6f3f7a3

The fit gave a drift of −4.966 MHz/K in band 46 at 0.3395 V. In the searched band the 10 µs ramp cleared lock at 10.17 µs and the 100 µs ramp at 96.84 µs, each relocking about 2.5 µs later with a shortest tile period of 153.74 and 153.82 ps. Locked off the band's centre, both cleared lock and did not relock, with `vctrl` up to 0.735 V.
