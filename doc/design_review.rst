Design review
=============

Before any design work, readers who had only the requirements and the plan worked concrete cases through it by hand, without simulation, and found the cases R1 to R10. A second reading of the plan added the cases S1 to S4, also without simulation. Each case below gives its failing case, its severity, the fix and the test or run that covers it. A test that is not built yet is marked pending and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss, 0.665 V and N = 26, ``vmid`` at vdd/2 sat 0.13 V above the floor of the pump's window, and the search could end up to 9 % fast, leaving ``vctrl`` where the pump's currents no longer match.
     - blocker
     - ``vmid`` at 0.35 V at every corner, a seven-bit bank with a largest step of 3.2 %, a final count of the kept code and its slower neighbour, and a fine range of ±10 %.
     - Bias block (``vmid``). Logic bench sweeping the target across band edges: pending.
   * - R2
     - The search judged the end codes at ``vmid``, so a target that code 0 reaches only near 0.45 V was declared a failed calibration.
     - major
     - The final code is always counted. At code 0 or 127 the loop is closed all the same, and failure is declared only when lock does not follow within 2 µs.
     - Logic bench with the target in codes 0, 1, 126 and 127: pending.
   * - R3
     - A PTAT-only bias and K_VCO/f from 0.4 to 0.6 spread the loop gain 2.56:1, more than the 2.5:1 that 6 to 15 MHz allows.
     - major
     - A CTAT share holds I·R within ±10 % over temperature, K_VCO/f is held to 0.6 to 0.75, and the loop gain budget is 2.0:1.
     - Bias bench over temperature. Model rows for bandwidth and phase margin at every corner: pending.
   * - R4
     - A PTAT header current made a locked ring drift 0.34 %/K, so 15 to 25 K of warming pinned ``vctrl`` at the floor.
     - major
     - The header current comes from the temperature-flat sum, and the fine range holds 4 % for drift over 100 K.
     - Oscillator drift per kelvin from the oscillator bench. Model run through a 100 K ramp: pending.
   * - R5
     - The 10 µA bias leg's noise, mirrored to the ring's milliamps, gave −62 dBc/Hz at 1 MHz and 8.9 ps rms.
     - major
     - The header's gate is filtered by an RC with its pole at 0.5 MHz or below, and start-up waits for it.
     - Header filter in the oscillator. Jitter estimate with the bias in place: pending.
   * - R6
     - The reference monitor and the lock detector sampled edges that coincide in lock, so the monitor could park the tile after every lock.
     - blocker
     - The Gray counter steps on the falling edge of ``div``, and the monitor samples on the falling edge of ``div``.
     - Logic bench with ``div`` offset by −100 to +100 ps: pending.
   * - R7
     - A lost reference drove ``vctrl`` to 0 V and stopped the starved ring, so the monitor never counted to nine.
     - major
     - A fixed footer leg keeps the ring at 0.6 of its frequency or more at 0 V, and the monitor raises ``hold``.
     - Oscillator at ``vctrl`` = 0 V. Logic bench with the reference lost for 50 ns, 200 ns and 2 µs: pending.
   * - R8
     - The reference's return reset the registers, so the tile came back at the wrong N with no record of the loss.
     - major
     - Only the sequencer, band search and lock detector are reset on the return, and a sticky bit records the loss.
     - Logic bench at N = 13 with the reference stopped for 1 µs: pending.
   * - R9
     - The modulus-control path had 56 to 73 ps at 7.8 GHz at ss for a static clock-to-output and a two-gate decode.
     - major
     - The counters' ends are decoded one prescaler cycle early and registered on the prescaler's output.
     - Divider bench, modulus-control slack at ss at both temperatures: pending.
   * - R10
     - About 550 to 600 devices and 400 ns put the closed loop at 10 to 40 minutes a corner, and the whole run at 46 to 99 minutes on 8 cores.
     - major
     - CPU budgets per bench, a timed 20 ns slice of the loop deck, and the two-run form where a corner exceeds 30 minutes.
     - CPU time of the loop run at each corner in ``doc/notes/loop-cpu-time.md``.
   * - S1
     - The reference monitor samples a 125 MHz reference toggle on ``div``. When a trial band puts ``div`` near 125 MHz (code 64 at N = 20), every sample reads the same value, the monitor flags a lost reference after nine cycles, and the search restarts forever, so 5 GHz never locks with a healthy reference.
     - major
     - Each reference edge sets a flag that the monitor clears after reading, so that no rate of ``div`` can hide reference edges.
     - Logic bench running the band search at every N with the monitor active: pending.
   * - S2
     - With ``vctrl`` pinned and the ring 1 % slow at N = 26, windows of 32 reference cycles count 32, 32, 31. Two windows of 32 declare lock, and only a miss of two counts clears it, so a loop that slips cycles at up to 3 % error is reported locked.
     - major
     - Lock is declared and kept only while the PFD's up and down pulses also stay below a stated width.
     - Model cases with ``vctrl`` saturated at 0.5, 1, 2 and 3 % frequency error: pending.
   * - S3
     - With a header pole of 0.22 MHz at slow passives, 6 % of the header gate's swing remains after the 2 µs wait, and the ring was assumed to run 20 % slow, so the search would keep a wrong band.
     - did not hold
     - None needed in the circuit. The pole was simulated at 0.224 MHz with slow passives and 0.485 MHz with fast ones, and the ring moves 0.14 % per 10 mV of header gate. After 2 µs the gate is within about 30 mV of its final value, or 0.4 % in frequency, well inside the search's count resolution of 3 %.
     - Oscillator header probe in ``doc/notes/vco-header-settling.md``. The model's cold-start case with header settling: pending.
   * - S4
     - Only the clock switch was to be simulated with mismatch. An SCL latch pair of four-fin devices has an offset sigma near 21 mV against a swing of a few hundred millivolts, and the pump's up and down currents are the main random cause of spur and static phase offset.
     - major
     - Short fixed-seed mismatch runs in the divider bench at 7.8 GHz and in the pump bench, with the worst seed in the rows and the pump's mismatch passed to the model and the datasheet.
     - Divider and pump benches with mismatch: pending.
