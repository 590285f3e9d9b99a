# Registers of the control logic

The control logic of portile has six 8-bit registers on an APB3 subset, clocked by the 250 MHz reference. Every access completes without wait states, so `pready` is always high. Registers are reset by power-on reset alone. A loss of the reference restarts the sequencer but leaves every register as you wrote it.

## Register map

| Address | Register | Bits | Field | Reset | Access | Meaning |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | EN | 1 | RW | 1 runs the PLL, 0 powers it down |
| 0 | CTRL | 1 | VSCALE | 0 | W, reads 0 | Write 1 to request a voltage-scaling relock |
| 0 | CTRL | 2 | WIDE_SEL | 0 | RW | Lock window width (`wide_sel`), 0 narrow, about 35 ps at tt (20 to 50 ps over the corners), 1 wide, about 0.7 ns |
| 0 | CTRL | 3 | BAND_OVERRIDE | 0 | RW | 1 uses BAND instead of the band search |
| 0 | CTRL | 7:4 | reserved | 0 | must be written 0 | |
| 1 | NDIV | 4:0 | N | 26 | RW | Division ratio, 13 to 26 |
| 1 | NDIV | 7:5 | reserved | 0 | must be written 0 | |
| 2 | BAND | 6:0 | CODE | 0x40 | RW | Band code used when BAND_OVERRIDE is 1 |
| 2 | BAND | 7 | reserved | 0 | must be written 0 | |
| 3 | TRIM | 1:0 | TRIM | 01 | RW | Pump current, 00 ×0.75, 01 ×1.0, 10 ×1.25, 11 ×1.5 |
| 3 | TRIM | 7:2 | reserved | 0 | must be written 0 | |
| 4 | STATUS | 0 | LOCKED | 0 | RO | Lock is declared and the tile runs on the PLL |
| 4 | STATUS | 1 | CAL_FAIL | 0 | RO | Lock did not follow the band search |
| 4 | STATUS | 2 | ON_REF | 0 | RO | The tile clock is the reference (`on_ref`) |
| 4 | STATUS | 3 | REF_LOST | 0 | RO, W1C | The reference was lost since this bit was last cleared |
| 4 | STATUS | 4 | HOLD | 1 | RO | The loop is held at `vmid` |
| 4 | STATUS | 7:5 | | 0 | RO | Read 0 |
| 5 | CODE | 6:0 | CODE | 0x40 | RO | Band code in use |
| 6, 7 | | | | | | Unused, every access is an error |

STATUS reads 0x10 in reset, because the loop is held at `vmid` until the first lock. ON_REF passes through a two-flop synchronizer and lags the switch by two reference cycles, so you will normally read 0x14 while the bias settles.

## Errors

An access that is refused asserts `pslverr` in its access phase and changes nothing. These accesses are refused:

- a write with a 1 in a reserved bit
- a write to NDIV with N outside 13 to 26
- a write to STATUS with a 1 in any bit but REF_LOST
- any write to CODE
- any read or write of address 6 or 7, where a read returns 0

A refused write to CTRL does not start a voltage-scaling relock even when its VSCALE bit is 1. You can write STATUS with 0x00 or 0x08 without an error.

## Starting and relocking

After power-on reset the tile runs on the reference while the bias settles, and the sequencer then searches the band and locks at N = 26. LOCKED rises when lock is declared and the tile clock is handed to the PLL at the same time. You change the frequency by writing a new N to NDIV. The tile moves to the reference, the band search runs again and the tile returns to the PLL once the loop has locked at the new N. Writing the N that is already in use does nothing. The same sequence runs after a VSCALE request, with a longer hold at `vmid` so that the supply can settle first. A write to NDIV or VSCALE during a search or acquisition restarts the sequence from the move to the reference.

| Step | Reference cycles | Time |
|---|---|---|
| Bias settling after power-up (`pd` falling) | 500 | 2 µs |
| Move to the reference, at least | 4, then until `on_ref` | |
| Divider reset while P and S change | 3 | 12 ns |
| Hold at `vmid` before the search | 150 | 0.6 µs |
| Hold at `vmid` after a VSCALE request | 250 | 1 µs |
| Band search, nine counts | 325 | 1.3 µs |
| Lock must follow the search within | 500 | 2 µs |

Each count of the search sets a code, waits 2 cycles and counts `div` edges over the next 32. The count reaches the reference domain through a two-flop synchronizer, so a count takes 36 cycles in all. If lock does not follow the search, CAL_FAIL rises, LOCKED stays low and the tile stays on the reference with the loop held at `vmid`. The logic then waits for you. Write a new N, request VSCALE or cycle EN to try again. BAND and BAND_OVERRIDE take effect at the next search. TRIM and WIDE_SEL take effect at once.

## Lock and loss of lock

Lock is declared after two consecutive windows of 32 reference cycles that each count exactly 32 `div` edges with the lock window's flag clear in every cycle. The flag is sampled on the falling edge of the reference, and `clear` pulses in the low half of every cycle.

Once lock is declared, it is cleared when either of these happens:

- A window counts 30 or fewer, or 34 or more, edges, or two consecutive windows do not add up to 64.
- The flag level exceeds 128. The level rises by one in every cycle with the flag set and falls by one, down to 0, in every cycle without it.

A flag set in every cycle therefore clears lock after 129 cycles (0.52 µs), while a single excursion of 0.25 µs leaves the level near 63 and rides through. A slipping loop whose flag is set in 80 % of the cycles is caught within about 215 cycles. A flag set in half of the cycles or fewer never clears lock by itself, but such a loop also misses the counts. When lock is cleared, LOCKED falls, the tile moves to the reference and the sequence above runs at the stored N.

## Power-down

When you write EN to 0, the sequencer first moves the tile to the reference and waits for `on_ref`, and only then raises `pd`. The divider is held in reset while powered down. When you write EN to 1, `pd` falls and the full start-up runs, bias settling included.

## Loss of the reference

The reference monitor runs on `div` and flags a lost reference when it sees more than 8 `div` cycles without a reference edge. While LOCKED is 1, every `div` cycle holds a reference edge, and the monitor flags the first cycle without one, because even one missing edge makes the loop slip and then recover with a fast clock. `hold` rises 10.5 to 14 ns after the first edge that does not come, whether the reference stops high or low, and always within 16 ns. `hold` and `sel_ref` then rise at once, and the sequencer, band search and lock detector are reset. The band code in use is kept, so the ring runs near its last frequency. REF_LOST is set when the reference returns and stays set until you write 1 to it. After the return the sequencer relocks at the stored N with your trims and hands the tile clock back only when lock is declared again.

The monitor counts reference edges in a three-bit Gray code that steps on the falling edge of the reference, and samples the count on the rising edge of `div`. In lock `div` rises with the reference, so the sample lies one low time after a step and one high time before the next. The reference must therefore have a duty cycle of 40 to 60 %, which keeps the sample at least 1.6 ns from a step in lock, less the locked phase error. A sample taken on a step can resolve to the old count and then looks like a missing edge. Note that with WIDE_SEL at 1 a locked loop can sit up to the wide window's width from the reference, which leaves about 0.9 ns at 40 or 60 % duty.

A locked loop whose `div` runs fast looks the same to the monitor once `div` has gained the reference's low time (2 ns at 50 % duty) before the lock detector clears lock. A ring pinned 2 % or more fast does so within about 0.1 µs and sets REF_LOST, while one pinned 1 % fast or less has lock cleared by the lock detector after about 0.14 µs and leaves REF_LOST clear. If you read REF_LOST set while the reference is known to be present, treat it as a loss of lock. The relock is the same in both cases.

If you wrote EN to 0 just before the loss, the monitor raises `pd` itself, because the sequencer has no clock to do so. It waits one `div` cycle after flagging the loss, which leaves the switch time to park the tile. While the PLL is powered down the monitor is off, so a loss of the reference stops the tile clock and is not recorded in REF_LOST.
