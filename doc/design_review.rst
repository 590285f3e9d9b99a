Design review
=============

Before any design work, readers who had only the requirements and the plan worked concrete cases through it by hand, without simulation, and found the cases R1 to R10. A second reading of the plan added the cases S1 to S4, also without simulation. The first closed loop on transistors was then read with its netlists, its loop bench and its lock plot, with short runs of single blocks at the corners, and that reading found the cases T1 to T13. Each case below gives its failing case, its severity, the fix and the test or run that covers it. A test that is not built yet is marked pending and stands in ``signoff/pending``. The logic bench runs at tt only, with the model's table at tt.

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
     - Bias block (``vmid``). Logic bench, target stepped by 0.5 % across band 14 at tt, settled ``vctrl`` within 0.20 to 0.50 V. The same sweep at the other corners: pending.
   * - R2
     - The search judged the end codes at ``vmid``, so a target that code 0 reaches only near 0.45 V was declared a failed calibration.
     - major
     - The final code is always counted. At code 0 or 127 the loop is closed all the same, and failure is declared only when lock does not follow within 2 µs.
     - Logic bench with the target in codes 0, 1, 126 and 127 and beyond the fastest band, at tt.
   * - R3
     - A PTAT-only bias and K_VCO/f from 0.4 to 0.6 spread the loop gain 2.56:1, more than the 2.5:1 that 6 to 15 MHz allows.
     - major
     - A CTAT share holds I·R within ±10 % over temperature, K_VCO/f is held to 0.6 to 0.75, and the loop gain budget is 2.0:1.
     - Bias bench over temperature: pending. The model bench prints ``loop_gain_spread`` at every corner against the 2.0:1 budget. With the oscillator's lifted tuning leg (``doc/notes/vco-tuning-leg-shifted.md``) the ring holds 0.59 to 0.75 of f per volt over every band and the window, and the spread is 1.23:1 at tt in ``make model``; the README gives every corner from the last CI run.
   * - R4
     - A PTAT header current made a locked ring drift 0.34 %/K, so 15 to 25 K of warming pinned ``vctrl`` at the floor.
     - major
     - The header current comes from the temperature-flat sum, and the fine range holds 4 % for drift over 100 K.
     - The model bench's fit measures the drift over the 100 K from each corner, and its cases ramp a locked loop through 100 K over 10 µs and 100 µs. In the CI run of commit 1bf66ff they ride through at tt and ss, and at ff from the searched band; locked 1.6 % off the band's centre at ff the loop runs out of the window (7.4 % of drift against the 4 % budgeted), a listed miss in ``signoff/pending`` (``doc/notes/vco-tuning-leg-shifted.md``).
   * - R5
     - The 10 µA bias leg's noise, mirrored to the ring's milliamps, gave −62 dBc/Hz at 1 MHz and 8.9 ps rms.
     - major
     - The header's gate is filtered by an RC with its pole at 0.5 MHz or below, and start-up waits for it.
     - Header filter in the oscillator. Jitter estimate with the bias in place: pending.
   * - R6
     - The reference monitor and the lock detector sampled edges that coincide in lock, so the monitor could park the tile after every lock.
     - blocker
     - The Gray counter steps on the falling edge of ``div``, and the monitor samples on the falling edge of ``div``.
     - Logic bench with ``div`` offset by −300 to +300 ps and synchronizers settling at random, lock held for 20 µs.
   * - R7
     - A lost reference drove ``vctrl`` to 0 V and stopped the starved ring, so the monitor never counted to nine.
     - major
     - A fixed footer leg keeps the ring at 0.6 of its frequency or more at 0 V, and the monitor raises ``hold``.
     - Oscillator at ``vctrl`` = 0 V (0.89 of its frequency in band 14 at tt, in the model's table). Logic bench with the reference lost for 50 ns, 200 ns and 2 µs: ``hold`` within 50 ns and the tile parked low.
   * - R8
     - The reference's return reset the registers, so the tile came back at the wrong N with no record of the loss.
     - major
     - Only the sequencer, band search and lock detector are reset on the return, and a sticky bit records the loss.
     - Logic bench at N = 13 with the reference stopped for 1 µs: relock at N = 13 with its trim, sticky bit set.
   * - R9
     - The modulus-control path had 56 to 73 ps at 7.8 GHz at ss for a static clock-to-output and a two-gate decode.
     - major
     - The counters' ends are decoded one prescaler cycle early and registered on the prescaler's output.
     - Divider bench, modulus-control slack at ss at both temperatures: pending.
   * - R10
     - About 550 to 600 devices and 400 ns put the closed loop at 10 to 40 minutes a corner, and the whole run at 46 to 99 minutes on 8 cores.
     - major
     - CPU budgets per bench, a timed 20 ns slice of the loop deck, and the two-run form where a corner exceeds 30 minutes.
     - CPU time of each part of the loop bench, printed at each corner, and ``doc/notes/loop-cpu-time.md``.
   * - S1
     - The reference monitor samples a 125 MHz reference toggle on ``div``. When a trial band puts ``div`` near 125 MHz (code 64 at N = 20), every sample reads the same value, the monitor flags a lost reference after nine cycles, and the search restarts forever, so 5 GHz never locks with a healthy reference.
     - major
     - The monitor samples a three-bit Gray count of reference edges on the falling edge of ``div``, which no rate of ``div`` from 36 MHz to 1.15 GHz can alias.
     - Logic bench, cold start at every N from 13 to 26 with the monitor active. The planted fault ``tests/faults/ref_monitor_toggle.patch`` brings back a toggle and must fail it.
   * - S2
     - With ``vctrl`` pinned and the ring 1 % slow at N = 26, windows of 32 reference cycles count 32, 32, 31. Two windows of 32 declare lock, and only a miss of two counts clears it, so a loop that slips cycles at up to 3 % error is reported locked.
     - major
     - A transistor lock window (``spice/lock_window.sp``) flags a difference of the up and down pulses wider than a stated width, and lock is declared and kept only while that flag stays clear.
     - Logic bench with ``vctrl`` pinned and the ring 0.5, 1, 2 and 3 % off at N = 13 and 26, with both widths: never locked, or lock cleared within 0.52 µs.
   * - S3
     - With a header pole of 0.22 MHz at slow passives, 6 % of the header gate's swing remains after the 2 µs wait, and the ring was assumed to run 20 % slow, so the search would keep a wrong band.
     - did not hold
     - None needed in the circuit. The pole was simulated at 0.224 MHz with slow passives and 0.485 MHz with fast ones, and the ring moves 0.14 % per 10 mV of header gate. After 2 µs the gate is within about 30 mV of its final value, or 0.4 % in frequency, well inside the search's count resolution of 3 %.
     - Oscillator header probe in ``doc/notes/vco-header-settling.md``. The model bench's cold start with the header's measured settling at every N locks and hands over at tt, ss and ff (CI run of commit 00fec54).
   * - S4
     - Only the clock switch was to be simulated with mismatch. An SCL latch pair of four-fin devices has an offset sigma near 21 mV against a swing of a few hundred millivolts, and the pump's up and down currents are the main random cause of spur and static phase offset.
     - major
     - Short fixed-seed mismatch runs in the divider bench at 7.8 GHz and in the pump bench, with the worst seed in the rows and the pump's mismatch passed to the model and the datasheet.
     - The model bench's fit runs the pump with eight fixed seeds and passes the worst to the model (7.4 % at tt, 13.2 % at ss, above the 5 % budget, listed in ``signoff/pending``). Divider bench with mismatch: pending.
   * - T1
     - The 400 ns loop run stopped at a fixed time, and at ss its slow closed-loop pole near 97 ns still decayed through the last 20 cycles, so the 8.7 ps error and 7.2 ps offset there were a tail.
     - major
     - Lock also needs the loop to have settled: the mean errors of the window's first and last ten cycles agree within 1 ps.
     - ``loop_measure`` and its tests. The loop bench at every corner.
   * - T2
     - ``hold`` shut the pump's sinks and the replica amplifier's tail, so ``vbp`` railed and the first ten cycles after release pumped 3.1 fC of net down charge each.
     - major
     - ``hold`` steers both currents into the dummy branch with the sources and the amplifier running, and still ties ``vctrl`` to ``vmid``.
     - ``benches/pump_hold.sp`` at tt and ss (``doc/notes/pump-hold-bypass.md``). The model releases ``hold`` into matched currents.
   * - T3
     - The band search and gain runs simulated the whole PLL, about 8 minutes before a 27-minute loop run.
     - major
     - The search and gain run on the oscillator with its real loads, and each part's CPU time is printed. Where the whole bench exceeds 30 minutes a corner, the settling run with a fitted oscillator and divider and ten cycles on transistors serve in its place.
     - The loop bench's timing at every corner, ``doc/notes/loop-cpu-time.md`` and ``.ci/run``'s elapsed time. The two runs at tt and ff, whose ten cycles start from the pump's operating point (``doc/notes/loop-pump-start.md``).
   * - T4
     - ``vmid`` pulls the filter with a time constant near 145 ns at tt and 211 ns at ss, so the first count of the search saw 19 to 25 mV of error.
     - minor
     - The sequencer waits 150 reference cycles (0.6 µs) with ``hold`` high before the search, and the stale comment on the ``vmid`` mirror is corrected. Since the filter's resistor rose to 9.0 kΩ the fitted constant is 191 ns at tt; at the lifted tuning leg's lower gain, a start 0.15 V away leaves about 0.4 % of frequency after the wait (``doc/notes/vco-tuning-leg-shifted.md``).
     - Logic bench, cold start at every N.
   * - T5
     - A run started in lock does not give the static offset, because 1 mV of preset error in ``vctrl`` still shows as 6 ps after 100 ns.
     - major
     - The offset is the mean error of the settled run's last ten cycles. The pump bench's zero-charge phase gives it at every corner with mismatch.
     - The loop bench. The model bench's fit finds the zero-charge phase of the PFD and pump at each corner, which the model carries. It was 6.3 ps at tt, 8.0 ps at ss and 5.4 ps at ff until two inverters in the PFD's ``div`` input took it to within 0.25 ps at the three corners (``doc/notes/pfd-div-delay.md``). The pump bench: pending.
   * - T6
     - The lock window's flag was sampled and cleared on the reference edge that sets it, so errors from 60 to 250 ps were wiped before they were seen.
     - major
     - ``wide`` is sampled on the reference's falling edge through two flip-flops, and ``clear`` rises in the reference's low half.
     - Logic bench with ``div`` offset by −300 to +300 ps, and with static errors of ±30, ±100 and ±300 ps against both widths.
   * - T7
     - ``hold`` runs a loop locked at the window's floor at 7.1 to 7.2 GHz, and a monitor that dropped the reference's selection on its return could hand that clock to the tile.
     - major
     - A loss resets the sequencer, search and lock detector at once, and ``hold`` and the reference's selection stay until the sequencer has relocked and hands the clock back.
     - Logic bench, return after a 2 µs loss with the loop locked at 0.20 V, no tile period shorter than 153.8 ps (the 6.5 GHz period is 153.85 ps).
   * - T8
     - A fixed 60 ps lock window flags the one- and two-period phase steps of a delta-sigma modulator in most cycles.
     - major
     - A register bit selects a second width of about 0.7 ns.
     - Logic bench with the wide setting. The transistor widths from ``benches/lock_window.sp``.
   * - T9
     - Power-down waited for ``on_ref``, which needs reference edges, so it never completed during a loss.
     - minor
     - Power-down may also follow the park of a lost reference.
     - Logic bench, power-down in lock and during a loss.
   * - T10
     - The pump bench fails at ss at −40 °C and then prints stale values as figures, prints no ``spur_dbc``, and names its window figures with a dot.
     - major
     - A failed analysis fails the bench, the figures are renamed, and the spur is computed at lock with the corner's oscillator gain.
     - The pump bench in ``signoff run``: pending.
   * - T11
     - The worst of 30 mismatch seeds gives a 45.9 % pulse at ss against the 45 % limit, and the bench takes 15 to 17 minutes a corner.
     - major
     - Widen the margin to the 47 % budget and bring the bench within 5 minutes.
     - The switch bench at every corner and with doubled wire loads: pending.
   * - T12
     - The ring moves 2.2 of f per volt of its own supply, so a 35 mV step moves it 7.7 %, more than a locked loop can follow.
     - major
     - Supply moves larger than about ±13 mV come as a voltage-scaling request, which relocks, and the datasheet states the pushing.
     - Logic bench, voltage-scaling request while locked. The model bench's supply steps of 35 mV with the pushing measured at the corner: the loop keeps to the lock rules, but the tile sees periods down to 144 ps, so these steps stand as listed misses and every larger supply move must come as a request (``doc/notes/cases-supply-step.md``).
   * - T13
     - Lock was cleared at the first excursion past the lock window, so a small droop at hand-back turned into endless relocks.
     - major
     - Once declared, lock is cleared only when the flag stays set for about 0.5 µs (128 cycles of a saturating up/down count), or when counts miss by two or two windows do not sum to 64.
     - Logic bench, an excursion of 0.25 µs that keeps lock, and pinned loops that lose it.
