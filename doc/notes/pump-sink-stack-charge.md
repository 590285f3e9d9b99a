# Pump: long sink stacks emptied with the dummy node

## What failed

With the sink reference and legs drawn as 16 gates in series of 32 fins a unit (for matching), the fit's pump deck at tt and 0.35 V read the up current 7.8 % below the down current (42.04 against 45.45 µA), where the pump with one-gate legs read +1.2 %. Shorter stacks reduced the error but did not remove it, and the amplifier's size made no difference.

## Cause

During a one-sided up pulse the source is steered to `vctrl`, so the sink alone draws on `vdum`. With a few fF on `vdum`, the node and the sink node `sn` fall to 0 V within about 100 ps, and every node of the sink's stacks empties. At the reset pulse that follows, `dn` connects `sn` to `vctrl`, which refills the stacks' channel and junction charge. That charge grows with the stacks' area and depends on how far `sn` fell, so pulses of 100 and 200 ps draw different charges, and the slope between them reads a lower up current. The same charge is drawn after every long up pulse during acquisition.

## Fix

`vdum` carries an ideal 50 fF capacitor (`Cdum`), so that it falls by tens of mV, not to ground, during one-sided pulses and the stacks stay in saturation. A larger capacitor lets `vdum` fall less but slows the amplifier's recovery, and the amplifier then raises the up current after long up pulses, so the reading moves positive. Fit pump deck, trim 01, no mismatch, (up − down)/mean:

| Sink unit (fins × gates) | Amplifier's input pairs (fins × gates) | `Cdum` | tt, 0.35 V (%) | ss, 0.20 V (%) |
|---|---|---|---|---|
| 2 × 1 | 2 × 1 | none | +1.19 | |
| 32 × 16 | 2 × 1 | none | −7.79 | |
| 24 × 12 | 2 × 1 | none | −4.47 | |
| 32 × 16 | 8 × 4 pairs | none | −6.21 | |
| 16 × 8 | 8 × 4 pairs | none | −4.59 | |
| 6 × 3 | 8 × 4 pairs | none | −1.06 | |
| 32 × 16 | 8 × 4 pairs | 500 fF | +4.89 | |
| 32 × 16 | 8 × 4 pairs | 200 fF | +2.44 | |
| 32 × 16 | 8 × 4 pairs | 150 fF | +1.90 | +6.82 |
| 32 × 16 | 8 × 4 pairs | 100 fF | +2.66 | |
| 16 × 8 | 8 × 4 pairs | 100 fF | +1.70 | +4.53 |
| 16 × 8 | 8 × 4 pairs | 50 fF | −1.02 | +1.18 |
| 24 × 12 | 8 × 4 pairs | 70 fF | +1.95 | +4.65 |
| 24 × 12 | 8 × 4 pairs | 50 fF | +0.10 | +2.47 |
| 32 × 16 | 8 × 4 pairs | 50 fF | +0.95 | +2.63 |

The rows ran with the bias of the time and with the reference mirror at 60 fins by 20 gates a side, its ratio trimmed between rows, which moves the current by a few percent. The last row is the pump as drawn, with its reference mirror at 72 and 73 fins by 24 gates. With the bias sized for matching and the mirror at 72 and 76 fins, the same deck gives +1.06 % at tt and 0.35 V and +1.55 % at ss and 0.20 V.
