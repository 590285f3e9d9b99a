# Pump: long sink stacks emptied with the dummy node

## What failed

With the sink reference and legs drawn as 16 gates in series of 32 fins a unit (for matching), the fit's pump deck at tt and 0.35 V read the up current 7.8 % below the down current (42.04 against 45.45 µA), where the pump with one-gate legs read +1.2 %. Shorter stacks reduced the error but did not remove it, and the amplifier's size made no difference.

## Cause

During a one-sided up pulse the source is steered to `vctrl`, so the sink alone draws on `vdum`. With a few fF on `vdum`, the node and the sink node `sn` fall to 0 V within about 100 ps, and every node of the sink's stacks empties. At the reset pulse that follows, `dn` connects `sn` to `vctrl`, which refills the stacks' channel and junction charge. That charge grows with the stacks' area and depends on how far `sn` fell, so pulses of 100 and 200 ps draw different charges, and the slope between them reads a lower up current. The same charge is drawn after every long up pulse during acquisition.

## Attempts

An ideal capacitor on `vdum` (`Cdum`) keeps the node within tens of mV during one-sided pulses, so that the stacks stay in saturation. A larger capacitor slows the amplifier's recovery, and the amplifier then raises the up current after long up pulses, so the reading moves positive. Fit pump deck, trim 01, no mismatch, (up − down)/mean:

| Sink unit (fins × gates) | Amplifier's input pairs (fins × gates) | `Cdum` | tt, 0.35 V (%) | ss, 0.20 V (%) |
|---|---|---|---|---|
| 2 × 1 | 2 × 1 | none | +1.19 | |
| 32 × 16 | 2 × 1 | none | −7.79 | |
| 24 × 12 | 2 × 1 | none | −4.47 | |
| 32 × 16 | 8 × 4 | none | −6.21 | |
| 16 × 8 | 8 × 4 | none | −4.59 | |
| 12 × 6 | 8 × 4 | none | −4.50 | |
| 6 × 3 | 8 × 4 | none | −1.06 | |
| 4 × 2 | 8 × 4 | none | +0.45 | |
| 32 × 16 | 8 × 4 | 500 fF | +4.89 | |
| 32 × 16 | 8 × 4 | 200 fF | +2.44 | |
| 32 × 16 | 8 × 4 | 150 fF | +1.90 | +6.82 |
| 32 × 16 | 8 × 4 | 100 fF | +2.66 | |
| 16 × 8 | 8 × 4 | 100 fF | +1.70 | +4.53 |
| 16 × 8 | 8 × 4 | 50 fF | −1.02 | +1.18 |
| 24 × 12 | 8 × 4 | 70 fF | +1.95 | +4.65 |
| 24 × 12 | 8 × 4 | 50 fF | +0.10 | +2.47 |
| 32 × 16 | 8 × 4 | 50 fF | +0.95 | +2.63 |

These rows ran with the bias of the time and with the reference mirror at 60 fins by 20 gates a side, its ratio trimmed between rows, which moves the current by a few percent.

The last row was committed with the bias sized for matching and the reference mirror at 72 and 76 fins by 24 gates. Over the whole window it read −6.5, +0.95 and +4.5 % at 0.20, 0.35 and 0.50 V at tt, and the pump bench's window at ff read 41.8 µA up against 51.0 µA down (−19.9 %) at 0.20 V. The two effects cancel only at some corners and levels. The pump bench also failed with it (see the note on the stacked pump in the pump bench).

## Fix

The sink's unit is 6 fins by 3 gates, with no `Cdum`, and the reference mirror and the amplifier keep their larger sizes. The fit's pump deck then reads −0.88, −1.25 and +0.21 % at 0.20, 0.35 and 0.50 V at tt, and −0.33 % at 0.20 V at ff. The price is matching: the sink's mirror is the largest share of the current's spread under mismatch (see the note on the pump's currents under mismatch). A sink that keeps long stacks needs `vdum` held by a driven node rather than a capacitor, which was not built.
