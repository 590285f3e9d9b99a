# Clock switch: tile pulses on the oscillator's own buffer

## What failed

With `clk_pll` from the oscillator's switch buffer (an inverter of 3 PMOS and 3 NMOS fins on `p1`, then 6 and 6 fins), the tile's narrowest pulse was 42.41 % at tt, 40.99 % at ss and 43.06 % at ff on the nominal die, and 40.53, 38.78 and 41.26 % over eight mismatch dies, against the specification's 45 %. These are the switch bench's oscillator dies of commit 28e931c, at the bands that the search keeps for 6.5 and 3.25 GHz and at `vctrl` = 0.20 and 0.50 V. The bench's hand-over cases, which drive `clk_pll` from a symmetric source, gave 48.24 % or more.

## Cause

The ring swings between its rails, about 0.17 to 0.68 V, around a centre of 0.41 to 0.43 V that rises as `vctrl` falls. The 3:3 inverter switches well below that centre, so `clk_pll` was high for 56 to 58 % of the period, and the switch passed that duty to `clk_tile`. The offsets of its 3-fin devices moved the duty by up to 2 % more.

## Fix

Each side of the ring (`p1` and `n1`) drives its own inverter of 8 PMOS and 4 NMOS fins, and keepers of 4 fins hold the two outputs complementary, so `clk_pll` changes where `p1` and `n1` cross. An inverter of 8 and 6 fins drives `clk_pll`, and its faster rise makes up for the switch's slower rising path. A copy of it loads the other side.

Switch bench, narrowest tile pulse over the nominal die and eight mismatch dies (nominal die in brackets), in % of the PLL clock's period, one `signoff sim` a corner:

| Attempt | Buffer | tt | ss | ff |
|---|---|---|---|---|
| before | 3:3 on `p1`, 6:6 into `clk_pll` | 40.53 (42.41) | 38.78 (40.99) | 41.26 (43.06) |
| 1 | 8:4 on `p1` and `n1`, 4-fin keepers, 6:6 into `clk_pll` | 48.07 (49.08) | 46.83 (48.30) | 48.63 (49.53) |
| 2 | as 1, 8:6 into `clk_pll` | 48.37 (49.10) | 47.76 (48.88) | 48.42 (49.39) |

Attempt 1 held `clk_pll` at 49.4 to 50 % but left the switch's own shortening of the high pulse (1.2 % at ss), which attempt 2 offsets.

Scratch decks of the nominal oscillator and switch, before the bench's dies, narrowest tile pulse at the band for 6.5 GHz at `vctrl` = 0.20 and 0.50 V (the first three rows with the bias and the prescaler in the deck, the last two without):

| Buffer | tt | ss | ff |
|---|---|---|---|
| 6:2 on `p1` alone | 48.15 to 48.90 | 46.38 to 49.77 | 48.04 to 49.42 |
| 3:3 on `p1` and `n1`, 2-fin keepers | 48.33 to 48.82 | 48.06 to 48.91 | no operating point of the header's bias |
| 6:2 on `p1` and `n1`, 2-fin keepers | 48.32 to 49.30 | 47.14 to 48.61 | 48.94 to 49.59 |
| 4:2 on `p1` and `n1`, 3-fin keepers | 49.19 to 49.78 | 48.18 to 49.33 | 49.21 to 49.62 |
| 8:4 on `p1` and `n1`, 4-fin keepers | 49.08 to 49.76 | 48.03 to 49.27 | 49.27 to 49.62 |

The ratioed inverter alone still followed the ring's centre with `vctrl`. Over eight mismatch dies at ss the 4:2 pair gave 46.20 % at the tile and 45.15 % at `clk_pll`, and the 8:4 pair 46.66 % and 48.61 %, so the buffer has 8:4.
