# Lock window: narrow width too close to 60 ps at ss

## What failed

In `benches/lock_window.sp` at ss, the first lock window set `wide` only for differences of 55.5 ps or more with `up` the wider pulse, and of 60.1 ps or more with `dn` the wider pulse. At tt the same circuit set it at 40.4 ps on both sides. The narrow width must stay below the 60 ps that a 0.5 % slip builds in three reference cycles.

## Cause

The narrow width is the delay of two inverters plus the time that the set gate's stack of three PMOS devices needs to raise `set` far enough to flip the flag. All of these were rvt devices, whose delay at 0.665 V and 125 °C is about 1.45 times that at tt.

## Fix

The two delay inverters and the set gate are now lvt. In the same deck the narrow width now lies between 30.0 and 35.5 ps at tt, 40.9 and 50.0 ps at ss, and 19.7 and 25.5 ps at ff, over both signs and the ladder's 5 ps steps. The side where `dn` is wider stays about 4 ps above the other at ss.
