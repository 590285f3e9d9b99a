# Bias: vmid too weak to pull the filter under hold

## What failed

With vmid made by 20 uA into 18.7 kohm, raising `hold` with `vctrl` at 0.19 V left `vctrl` at 0.28 V after 100 ns, and vmid itself sagged from 0.350 to 0.289 V while the filter drew on it.

## Cause

The output impedance of vmid is R3. With the 9.3 pF filter capacitor behind the hold switch the time constant was about 200 ns, longer than a step of the band search.

## Fix

vmid now takes 100 uA through a mirror of 20 fins into 3.74 kohm, scaled by `res_scale` so that I·R still cancels the resistor spread. In the same test `vctrl` reaches 0.324 V at 100 ns with a time constant near 55 ns, and vmid sags by 16 mV. The price is 80 uA more supply current in the bias.
