# Fit: the header's decay with the matched bias

## What failed

With the bias sized for matching and started from a copy of its core current, the fit at tt stopped with "the header runs do not decay toward each other". The oscillator runs showed the header gate 100 to 215 mV below the value that the operating point of the bias and the oscillator gives (header offsets of −215 mV at 0.20 V in band 0, against about +2 mV before), and the two runs started 50 mV either side of the settled value both drifted up, from −203 to −161 mV and from −115 to −70 mV.

## Cause

Not found. The transient's header gate does not start at the operating point of the header deck, which the fit takes as the settled value, so the kick correction of `header_start` no longer places it. A bias that starts differently in a transient from `uic` than in an operating point would do this.

## Fix

None yet.
