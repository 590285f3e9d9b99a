Design review
=============

Before any design work, readers who had only the requirements and the plan worked concrete cases through it by hand, without simulation, and found the cases R1 to R10. A second reading of the plan added the cases S1 to S4, also without simulation. The first closed loop on transistors was then read with its netlists, its loop bench and its lock plot, with short runs of single blocks at the corners, and that reading found the cases T1 to T13. Each case below gives its failing case, its severity, the fix and the test or run that covers it. The logic bench (``tb/logic_bench.cpp``) runs at tt only, with the model's table at tt, and gates row ``logic_bench``. The model cases (``tb/model_cases.cpp``) run in the model bench at every corner and print ``case_NAME`` as 1 or 0. They gate nothing, and their misses are listed in ``signoff/pending``. Figures in the last column are from the CI run of commit 1bf66ff, which ran the model, loop, logic and flow benches, except those of the oscillator, divider, pump and switch benches, which are from the CI run of commit 056dc4b. The crossings (``make crossings``, ``doc/crossings.md``) and the doubled wire loads (``make wires2x``, ``doc/wires2x.md``) are run outside CI.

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
     - The logic bench's ``band_edges`` steps the target by 0.5 % across band 14 at tt and requires lock with ``vctrl`` within 0.20 to 0.50 V. The model case ``cold_start_header`` (``tb/model_cases.cpp``) starts cold at every N at every corner with the same check, and ``vctrl`` settled within 0.306 to 0.395 V. The model bench's fit prints ``vmid`` at each corner (0.342 to 0.359 V). The oscillator bench's rows ``band_low``, ``band_high`` and ``band_overlap`` run at every corner at −40 and 125 °C (lowest frequency 1.03 to 3.01 GHz, highest 7.54 to 15.33 GHz, least overlap 17.0 %), and its ``step_max_pct`` gives the largest step (3.1 % at tt, 4.1 % at ss, ``vco_step_ss`` in ``signoff/pending``). ``vmid`` at the crossings is in ``doc/crossings.md`` (``bias_vmid_crossings`` in ``signoff/pending``).
   * - R2
     - The search judged the end codes at ``vmid``, so a target that code 0 reaches only near 0.45 V was declared a failed calibration.
     - major
     - The final code is always counted. At code 0 or 127 the loop is closed all the same, and failure is declared only when lock does not follow within 2 µs.
     - The logic bench's ``end_codes`` puts the target in codes 0 (at 0.35 and 0.45 V), 1, 126 and 127 (at 0.25 and 0.35 V), each of which must lock, and a target beyond the fastest band is the case where calibration fails. Row ``logic_bench`` at tt.
   * - R3
     - A PTAT-only bias and K_VCO/f from 0.4 to 0.6 spread the loop gain 2.56:1, more than the 2.5:1 that 6 to 15 MHz allows.
     - major
     - A CTAT share holds I·R within ±10 % over temperature, K_VCO/f is held to 0.6 to 0.75, and the loop gain budget is 2.0:1.
     - Rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` of the model bench at every corner, met with 7.61 to 10.15 MHz and at least 61.8°. The model bench prints ``loop_gain_spread`` against the 2.0:1 budget (1.23 at tt, 1.33 at ss and 1.26 at ff). The planted fault ``tests/faults/pump_unit_leg.patch`` must move ``bandwidth_high`` past its limit, and did (17.61 MHz at ff). The oscillator bench prints the gain at the band nearest 6.5 GHz (``kvco_per_v``, 0.62 to 0.68 of f per volt at every corner and both temperatures), and ``doc/crossings.md`` gives the model's rows at the crossings.
   * - R4
     - A PTAT header current made a locked ring drift 0.34 %/K, so 15 to 25 K of warming pinned ``vctrl`` at the floor.
     - major
     - The header current comes from the temperature-flat sum, and the fine range holds 4 % for drift over 100 K.
     - The model bench's fit measures the ring's drift over 100 K at a fixed band and ``vctrl`` at each corner (``temperature_drift``, −2.34, −1.47 and −4.83 MHz/K at tt, ss and ff). The model cases ``temperature_ramp_10us`` and ``temperature_ramp_100us`` ramp a locked loop through 100 K, once in the searched band and once locked 3.2 % off the band's centre. They pass at tt and ss. At ff the loop off the band's centre clears lock and does not relock, which is a listed miss (``model_cases`` and ``vco_drift_budget`` in ``signoff/pending``).
   * - R5
     - The 10 µA bias leg's noise, mirrored to the ring's milliamps, gave −62 dBc/Hz at 1 MHz and 8.9 ps rms.
     - major
     - The header's gate is filtered by an RC with its pole at 0.5 MHz or below, and start-up waits for it.
     - Row ``jitter`` of the model bench at tt (``benches/noise.sh``). Its bias source is the ``.noise`` of the header's gate after the RC, with the bias block in place, and gives 0.26 ps of the 1.38 ps (3.6 % of the variance). ``doc/plots/phase_noise_tt.png`` and the datasheet show the phase noise by source.
   * - R6
     - The reference monitor and the lock detector sampled edges that coincide in lock, so the monitor could park the tile after every lock.
     - blocker
     - The Gray counter steps on the falling edge of ``div``, and the monitor samples on the falling edge of ``div``.
     - The logic bench's ``divider_offsets`` holds lock for 20 µs with ``div`` offset by −300 to +300 ps in steps of 100 ps and the synchronizers settling at random, with no lost-reference flag. Row ``logic_bench`` at tt.
   * - R7
     - A lost reference drove ``vctrl`` to 0 V and stopped the starved ring, so the monitor never counted to nine.
     - major
     - A fixed footer leg keeps the ring at 0.6 of its frequency or more at 0 V, and the monitor raises ``hold``.
     - The model bench's fit measures the ring at ``vctrl`` = 0 V at each corner (``vco_ratio_at_zero``, 0.85 to 0.86 of its frequency at 0.35 V). The logic bench's ``lost_references`` stops the reference for 50 ns, 200 ns and 2 µs at N = 26, and requires ``hold`` within 50 ns, the tile parked low and no tile period shorter than 153.8 ps.
   * - R8
     - The reference's return reset the registers, so the tile came back at the wrong N with no record of the loss.
     - major
     - Only the sequencer, band search and lock detector are reset on the return, and a sticky bit records the loss.
     - The logic bench stops the reference for 1 µs at N = 13, and requires the relock at the stored N with TRIM kept, and REF_LOST set until a write of 1 clears it.
   * - R9
     - The modulus-control path had 56 to 73 ps at 7.8 GHz at ss for a static clock-to-output and a two-gate decode.
     - major
     - The counters' ends are decoded one prescaler cycle early and registered on the prescaler's output.
     - The divider bench prints the modulus-control slack (``mc_slack_ps``) at 7.8 GHz at ss at both temperatures beside row ``divider_range`` (about 210 ps at −40 °C and 204 ps at 125 °C), and the worst of five mismatch seeds (``mc_slack_mismatch_ps``). Its move with doubled wires is in ``doc/wires2x.md`` where that sweep ran.
   * - R10
     - About 550 to 600 devices and 400 ns put the closed loop at 10 to 40 minutes a corner, and the whole run at 46 to 99 minutes on 8 cores.
     - major
     - CPU budgets per bench, a timed 20 ns slice of the loop deck, and the two-run form where a corner exceeds 30 minutes.
     - The loop bench prints the CPU time of each part at every corner (1254, 1198 and 1308 s for the two runs at tt, ss and ff), the model bench that of its fit, noise estimate and cases, and ``.ci/run`` its elapsed time (29 min 48 s on 8 cores for the run of commit 1bf66ff). ``doc/notes/loop-cpu-time.md`` keeps the timed slice.
   * - S1
     - The reference monitor samples a 125 MHz reference toggle on ``div``. When a trial band puts ``div`` near 125 MHz (code 64 at N = 20), every sample reads the same value, the monitor flags a lost reference after nine cycles, and the search restarts forever, so 5 GHz never locks with a healthy reference.
     - major
     - The monitor samples a three-bit Gray count of reference edges on the falling edge of ``div``, which no rate of ``div`` from 36 MHz to 1.15 GHz can alias.
     - The logic bench's ``cold_start_every_n`` starts cold at every N from 13 to 26 with the monitor active. The planted fault ``tests/faults/ref_monitor_toggle.patch`` brings the toggle back and is caught by row ``logic_bench`` (248 failures).
   * - S2
     - With ``vctrl`` pinned and the ring 1 % slow at N = 26, windows of 32 reference cycles count 32, 32, 31. Two windows of 32 declare lock, and only a miss of two counts clears it, so a loop that slips cycles at up to 3 % error is reported locked.
     - major
     - A transistor lock window (``spice/lock_window.sp``) flags a difference of the up and down pulses wider than a stated width, and lock is declared and kept only while that flag stays clear.
     - The slipping cases of ``tb/slip_cases.hpp`` pin ``vctrl`` with the ring 0.5, 1, 2 and 3 % off at N = 13 and 26, from a cold start and from lock, with both widths, and none may be reported locked. They run in the logic bench at tt and as the model case ``slipping`` at every corner with the fitted widths (32 runs, none missed). The lock window's own mismatch is not simulated (``lock_window_mismatch`` in ``signoff/pending``).
   * - S3
     - With a header pole of 0.22 MHz at slow passives, 6 % of the header gate's swing remains after the 2 µs wait, and the ring was assumed to run 20 % slow, so the search would keep a wrong band.
     - did not hold
     - None needed in the circuit. The pole was simulated at 0.224 MHz with slow passives and 0.485 MHz with fast ones, and the ring moves 0.14 % per 10 mV of header gate. After 2 µs the gate is within about 30 mV of its final value, or 0.4 % in frequency, well inside the search's count resolution of 3 %.
     - The oscillator header probe in ``doc/notes/vco-header-settling.md``. The model case ``cold_start_header`` locks and hands over at every N at tt, ss and ff with the header's measured settling (``header_time_constant``, 506, 702 and 340 ns).
   * - S4
     - Only the clock switch was to be simulated with mismatch. An SCL latch pair of four-fin devices has an offset sigma near 21 mV against a swing of a few hundred millivolts, and the pump's up and down currents are the main random cause of spur and static phase offset.
     - major
     - Short fixed-seed mismatch runs in the divider bench at 7.8 GHz and in the pump bench, with the worst seed in the rows and the pump's mismatch passed to the model and the datasheet.
     - The model bench's fit runs the pump with eight fixed seeds and passes the worst to the model (``pump_mismatch_worst``, 7.3 % at tt, 13.3 % at ss and 5.8 % at ff, all above the 5 % budget, ``pump_mismatch_budget`` in ``signoff/pending``), and ``cold_start_header`` locks with that seed at N = 13 and 26. The pump bench runs eight mismatch seeds on the bias, PFD and pump at every corner (``spur_dbc`` and ``static_offset_worst_ps``), and stops at ff because seed 7 leaves the bias in its zero state (``doc/notes/bias-mismatch.md``, ``reference_spur`` and ``bias_mismatch`` in ``signoff/pending``). The divider bench runs five mismatch seeds at 7.8 GHz at ss at both temperatures, all counting right (``seeds_failed``).
   * - T1
     - The 400 ns loop run stopped at a fixed time, and at ss its slow closed-loop pole near 97 ns still decayed through the last 20 cycles, so the 8.7 ps error and 7.2 ps offset there were a tail.
     - major
     - Lock also needs the loop to have settled: the mean errors of the window's first and last ten cycles agree within 1 ps.
     - ``loop_measure`` and its tests in ``measure/tests/test_waveform.cpp``, with settled and unsettled drift of either sign. Rows ``lock_typical`` and ``lock_corners`` of the loop bench, met at every corner with the means of the window's halves within 0.54, 0.60 and 0.15 ps at tt, ss and ff.
   * - T2
     - ``hold`` shut the pump's sinks and the replica amplifier's tail, so ``vbp`` railed and the first ten cycles after release pumped 3.1 fC of net down charge each.
     - major
     - ``hold`` steers both currents into the dummy branch with the sources and the amplifier running, and still ties ``vctrl`` to ``vmid``.
     - ``benches/pump_hold.sp`` at tt and ss (``doc/notes/pump-hold-bypass.md``), a deck outside ``signoff run``. The model bench's fit measures the mean charge of the first ten cycles after release at each corner (``hold_release_charge``, −0.03, −0.01 and −0.11 fC at tt, ss and ff), and the model carries it.
   * - T3
     - The band search and gain runs simulated the whole PLL, about 8 minutes before a 27-minute loop run.
     - major
     - The search and gain run on the oscillator with its real loads, and each part's CPU time is printed. Where the whole bench exceeds 30 minutes a corner, the settling run with a fitted oscillator and divider and ten cycles on transistors serve in its place.
     - The loop bench prints the CPU time of the search and gain (161 to 169 s), of the preset and of the two runs at every corner, and ``.ci/run`` its elapsed time. The two-run form ran at every corner, with the ten cycles started from the pump's operating point (``doc/notes/loop-pump-start.md`` and ``doc/notes/loop-cpu-time.md``).
   * - T4
     - ``vmid`` pulls the filter with a time constant near 145 ns at tt and 211 ns at ss, so the first count of the search saw 19 to 25 mV of error.
     - minor
     - The sequencer waits 150 reference cycles (0.6 µs) with ``hold`` high before the search, and the stale comment on the ``vmid`` mirror is corrected. Since the filter's resistor rose to 9.0 kΩ the fitted constant is 191 ns at tt; at the lifted tuning leg's lower gain, a start 0.15 V away leaves about 0.4 % of frequency after the wait (``doc/notes/vco-tuning-leg-shifted.md``).
     - The logic bench's cold start at every N at tt. The model case ``cold_start_header`` at every corner, with the fitted pull of ``vmid`` on the filter (``hold_time_constant``, 191, 284 and 119 ns at tt, ss and ff).
   * - T5
     - A run started in lock does not give the static offset, because 1 mV of preset error in ``vctrl`` still shows as 6 ps after 100 ns.
     - major
     - The offset is the mean error of the settled run's last ten cycles. The pump bench's zero-charge phase gives it at every corner with mismatch.
     - Row ``phase_offset`` of the loop bench, the mean of the settling run's last ten cycles at every corner (1.41, 1.35 and 1.42 ps). The model bench's fit finds the zero-charge phase of the PFD and pump without mismatch at each corner (``zero_charge_phase``, 1.36, 0.46 and 2.37 ps), which the model carries. The pump bench finds the same phase with mismatch (``static_offset_ps`` and ``static_offset_worst_ps``, −16.2 ps at tt and −20.0 ps at ss for the worst seed, ``pump_mismatch_budget`` in ``signoff/pending``). The datasheet gives all three.
   * - T6
     - The lock window's flag was sampled and cleared on the reference edge that sets it, so errors from 60 to 250 ps were wiped before they were seen.
     - major
     - ``wide`` is sampled on the reference's falling edge through two flip-flops, and ``clear`` rises in the reference's low half.
     - The logic bench's ``divider_offsets``, with ``div`` offset by −300 to +300 ps, and static errors of ±30, ±100 and ±300 ps against the narrow width and ±300 ps against the wide one.
   * - T7
     - ``hold`` runs a loop locked at the window's floor at 7.1 to 7.2 GHz, and a monitor that dropped the reference's selection on its return could hand that clock to the tile.
     - major
     - A loss resets the sequencer, search and lock detector at once, and ``hold`` and the reference's selection stay until the sequencer has relocked and hands the clock back.
     - The logic bench's return after a 2 µs loss at N = 26 with the loop locked at 0.20 V, with no tile period shorter than 153.8 ps (the 6.5 GHz period is 153.85 ps). Every model case checks the same shortest period.
   * - T8
     - A fixed 60 ps lock window flags the one- and two-period phase steps of a delta-sigma modulator in most cycles.
     - major
     - A register bit selects a second width of about 0.7 ns.
     - The logic bench's static errors and pinned loops with the wide width. The model bench's fit measures both widths on transistors at each corner (``lock_window_narrow``, 26.6 to 46.3 ps, and ``lock_window_wide``, 671 to 681 ps), and ``benches/lock_window.sp`` is the block's own deck.
   * - T9
     - Power-down waited for ``on_ref``, which needs reference edges, so it never completed during a loss.
     - minor
     - Power-down may also follow the park of a lost reference.
     - The logic bench's ``power_down``, with a power-down request in lock and during a loss of the reference. The datasheet states that a loss of the reference while powered down stops the tile clock. The clock switch also leaves a stopped PLL clock, through a reset of its PLL chain from the reference side, and the switch bench's stopped cases reach the reference within about 2.2 reference cycles with no short pulse (``stopped_pll_cycles``, ``doc/notes/clock-switch-stopped-pll.md``).
   * - T10
     - The pump bench fails at ss at −40 °C and then prints stale values as figures, prints no ``spur_dbc``, and names its window figures with a dot.
     - major
     - A failed analysis fails the bench, the figures are renamed, and the spur is computed at lock with the corner's oscillator gain.
     - The pump bench's row ``reference_spur`` at every corner fails its analysis with a message rather than printing stale values; it gave −69.2 dBc at tt and −67.0 dBc at ss for the worst seed, and stops at ff on the bias's zero state under mismatch (``reference_spur`` in ``signoff/pending``). ``make crossings`` runs it at ss at −40 °C, where the same seed stops it.
   * - T11
     - The worst of 30 mismatch seeds gives a 45.9 % pulse at ss against the 45 % limit, and the bench takes 15 to 17 minutes a corner.
     - major
     - Widen the margin to the 47 % budget and bring the bench within 5 minutes.
     - The switch bench's row ``switch_pulse`` at every corner over 30 mismatch cases (worst 48.9 %, 48.0 % and 49.0 % at tt, ss and ff, in 4 to 6 minutes of CPU a corner), and its doubled wires in ``doc/wires2x.md`` where that sweep ran.
   * - T12
     - The ring moves 2.2 of f per volt of its own supply, so a 35 mV step moves it 7.7 %, more than a locked loop can follow.
     - major
     - Supply moves larger than about ±13 mV come as a voltage-scaling request, which relocks, and the datasheet states the pushing.
     - The logic bench's voltage-scaling request while locked. The model cases ``supply_step_10ns`` and ``supply_step_100ns`` step the supply by 35 mV at N = 13 and 26 with the pushing measured at the corner (``supply_pushing``, 15.2, 14.4 and 14.0 GHz/V at tt, ss and ff). The loop keeps to the lock rules, but the tile sees periods down to 143.4 ps, so these cases stand as listed misses (``model_cases`` in ``signoff/pending``, ``doc/notes/cases-supply-step.md``). ``supply_step_after_request`` relocks 2.86 µs after the request at every corner. ``supply_ramp`` passes at tt and ff and misses at ss with a shortest tile period of 153.79 ps (``doc/notes/cases-supply-ramp-ss.md``). The datasheet states the pushing and the drift that a locked loop follows.
   * - T13
     - Lock was cleared at the first excursion past the lock window, so a small droop at hand-back turned into endless relocks.
     - major
     - Once declared, lock is cleared only when the flag stays set for about 0.5 µs (128 cycles of a saturating up/down count), or when counts miss by two or two windows do not sum to 64.
     - The flag excursion of ``tb/slip_cases.hpp``, 0.25 µs out of the window with lock kept, in the logic bench at tt and as the model case ``flag_excursion`` at every corner. The pinned loops of S2 must lose lock.
