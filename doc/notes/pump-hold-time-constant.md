# Pump: hold pulled the filter through its resistor

## What failed

In hold, `vctrl` settles towards `vmid` with a time constant of at most 200 ns at ss, so that the sequencer's wait of 0.6 µs leaves less than 5 % of the starting offset. The hold deck of `benches/fit.sh` measured 191 ns at tt and 283.6 ns at ss.

## Cause

Hold tied only `vctrl` to `vmid`. The filter's capacitor C1 (13.5 pF) then charged through R1 (9 kΩ, 10.8 kΩ at ss) in series with the pass gate and the output resistance of `vmid`.

## Fix

The filter brings its node `zero` out as a port, and the pump ties it to `vmid` in hold through a second pass gate of 4 fins of lvt a side (NN26 and NP23), equal to the one on `vctrl`. The filter stays passive. Decks without a filter tie the pump's `zero` to `vctrl`, and the release decks sense the filter's current at its ground pin, so that the charge into both of its pins counts.

| Pump and bias | Corner | Time constant (ns) | Release charge (fC) |
|---|---|---|---|
| before the port | tt | 191 | −0.054 |
| before the port | ss | 283.6 | −0.036 |
| with the port, earlier pump and bias | tt | 65.3 | −0.057 |
| with the port, earlier pump and bias | ss | 97.8 | −0.037 |
| with the port, pump and bias as drawn | tt | 70.2 | −0.115 |
| with the port, pump and bias as drawn | ss | 106.7 | −0.125 |

The time constant is the slow tail of `vctrl` pulled from 0.20 V, and the release charge is the mean net charge of the ten cycles after hold falls with `ref` and `div` in phase, both from the fit's decks. The release charge grew with the resized pump and the bias sized for matching. The second pass gate alone moved it by 0.003 fC on the earlier pump. The leakage of the open pass gate was not measured on its own.
