# Model: the hold faster than the filter's zero

## What failed

With the pump's hold pulling the filter's capacitor directly, the model bench at tt fitted a hold time constant of 65.3 ns, and every case that raises `hold` stopped with "hold time constant must exceed R*C1 of the filter". The relock printed no `relock_us`, and the review cases and the slipping loops all failed to run (signoff sim of the model bench at tt, 9 cases failed).

## Cause

The model's hold ties vctrl alone to `vmid` through one switch resistance, which it fits to the table's time constant. The filter's capacitor then discharges through R, so the slowest mode can never be faster than R·C1, 121.5 ns at tt. The pump's hold now also ties the filter's zero node to `vmid`, which the model does not have.

## Fix

The model's hold now ties vctrl and the zero node to `vmid` through two equal switch resistances, as the pump's two pass gates of equal size do, and fits that resistance so that the slow mode gives the table's time constant. Any positive time constant can then be fitted. The model's filter tests pull both nodes with a time constant of 40 ns, under R·C1 of 83.7 ns, and check the decay of each over one time constant.
