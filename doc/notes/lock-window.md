# Lock window

The lock window sets `wide` when the PFD's `up` and `dn` pulses differ in width by more than a stated width, and holds it until the next rising edge of `clear`. Because both pulses end together on the PFD's reset, the difference in width is the time during which exactly one of them is high. The block measures that time directly, so the PFD's own reset delay does not enter the width.

| Port | Direction | Use |
|---|---|---|
| `up`, `dn` | in | PFD outputs, also driving the pump's steering gates |
| `clear` | in | `wide` is cleared on its rising edge |
| `wide_sel` | in | low selects the narrow width, high the wide width |
| `wide` | out | flag, sampled by the logic on the reference's falling edge |

## Operation

An AND-OR-invert gate on `up`, `dn` and their complements gives `agree`, which is low while exactly one pulse is high. Two lvt inverters delay it into `late`. The set gate raises `set` only while both `agree` and `late` are low, which happens only when the difference outlasts the delay, and `set` pulls the flag latch over. With `wide_sel` high the set gate also needs `agree_wide`, a copy of `late` delayed by a 200 kohm resistor into the gate of a 68-fin NMOS and restored by two inverters. The delay is taken on the falling edge of that node, which moved by less than 1 % over the corners in a probe deck (see the note on the wide width's spread).

The flag latch is a pair of inverters with a 1-fin keeper. Its reset is a stack of two PMOS devices, gated by the complement of `clear` and by an RC copy of `clear` with a 300 ps time constant, so it conducts only in the first few hundred ps after the rising edge. You can therefore hold `clear` high across a reference edge, as the logic does, and still see `wide` set by that edge.

Each of `up` and `dn` sees four 1-fin gates (an inverter and two devices of the AND-OR-invert gate). The block has 38 transistors, two resistors and one capacitor besides its wire loads.

## Widths

These come from `benches/lock_window.sp`, which drives the PFD from a reference and a divider output through 1 kohm into inverters, loads `up` and `dn` with the pump, and steps the divider's offset by 5 ps (narrow) or 30 ps (wide) from one reference cycle to the next. Each width is given as the largest difference that left `wide` clear and the smallest that set it, measured between the 50 % crossings of `up` and `dn`.

| Corner | Narrow, `up` wider (ps) | Narrow, `dn` wider (ps) | Wide, `up` wider (ps) | Wide, `dn` wider (ps) |
|---|---|---|---|---|
| tt, 0.70 V, 25 °C | 30.7 to 35.5 | 30.0 to 35.2 | 671.6 to 701.6 | 670.5 to 700.5 |
| ss, 0.665 V, 125 °C | 40.9 to 45.7 | 44.9 to 50.0 | 671.7 to 701.7 | 670.1 to 700.1 |
| ff, 0.735 V, −40 °C | 20.8 to 25.5 | 19.7 to 25.0 | 641.4 to 671.4 | 640.6 to 670.6 |

The bench fails a setting unless the ladder is split once, every set cycle reads clear 500 ps after the rising edge of `clear`, and the width lies inside its range. The narrow range is 15 to 60 ps, above the largest locked error with mismatch and below the error that a 0.5 % slip builds in three reference cycles. The wide range is 615 ps to 1 ns, above the modulator's steps of two oscillator periods at 3.25 GHz.

Mismatch of the block's own devices was not simulated.
