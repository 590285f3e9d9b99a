# Fit: the header's decay with the matched bias

## What failed

With the bias sized for matching and started from a copy of its core current, the fit at tt stopped with "the header runs do not decay toward each other". The oscillator runs showed the header gate 100 to 215 mV below the value that the operating point of the bias and the oscillator gives (header offsets of −215 mV at 0.20 V in band 0, against about +2 mV before), and the two runs started 50 mV either side of the settled value both drifted up, from −203 to −161 mV and from −115 to −70 mV.

## Cause

The bias does not run in these decks. They start with `uic`, and the bias sized for matching takes about 200 ns to start from 0 V (doc/notes/bias-start-time.md). While `ib_vco` carries little current, the oscillator's bias diode pulls the header's gate up and the ring's supply down, so the header gate leaves the value that the operating point of the bias and the oscillator gives.

## Preset of the bias

The decks now preset the bias's internal nodes from its own operating point at the corner (`bias_operating_point` and `start_nodes` in `benches/fit.sh`). The preset does not hold under `uic`, because the devices' internal nodes start at 0 V, and the bias then falls towards its zero-current state within a few ns (doc/notes/bias-start-time.md). The model bench at tt (`signoff sim signoff/portile.toml model --corner tt`) with the preset gave:

| Figure | Value |
|---|---|
| Header gate's start below its operating point, from the kick run | 31.8 mV (1.2 mV with the bias held at its operating point) |
| Header offsets in band 32 from 0.20 to 0.50 V | −24.9 to −149.7 mV |
| Header offsets in band 64 from 0.20 to 0.50 V | −38.1 to −161.3 mV |
| Run started 50 mV below, mean offset at 1.5 to 2.5 ns and 5 to 6 ns | −91.5 and −156.7 mV |
| Run started 50 mV above, the same | +1.0 and −65.5 mV |

Both runs fall by about 19 mV/ns, and their gap closes by 1.4 mV in 3.5 ns. The fit's check (the lower run's slope above the upper run's) passes on that margin, so the bench no longer stops there, but the header time constant and every figure taken with the header in these decks still carry the bias's fall. The fit gave a header time constant of 231.3 ns, against 506.2 ns in the table of an earlier tree (`model/params/tt.txt`), band 16 for 6.5 GHz at 0.3577 V, a supply pushing of 15.06 GHz/V and a drift of −2.46 MHz/K from 25 to 125 °C. The fit took 1893 s of CPU, the noise estimate 411 s and the review cases 70 s, and the bench met its rows at tt:

| Row | Figure |
|---|---|
| bandwidth_min_mhz | 6.095 |
| bandwidth_max_mhz | 14.11 |
| phase_margin_min_deg | 58.9 |
| relock_us | 2.592 |
| jitter_ps | 1.386 |

These figures carry the header's drift described above and are not a sign-off of the fit.

## Fix

The decks now also hold the preset bias at its operating point for the first nanosecond, while the devices' internal nodes charge (see the note Benches: the preset bias moved at the first step). With the hold the header runs at ss no longer drift together, the band curves' header offsets are about +1.5 mV, and the fit gives a header time constant of 518.4 ns at ss and 336.4 ns at ff.
