Design review
=============

Before any design work, readers who had only the requirements and the plan worked concrete cases through it by hand, without simulation, and found the cases R1 to R10. A second reading of the plan added the cases S1 to S4, also without simulation. The first closed loop on transistors was then read with its netlists, its loop bench and its lock plot, with short runs of single blocks at the corners, and that reading found the cases T1 to T13. The landed design was then read at its corners with short runs of its own, which found U1 to U8, and the plan's change for them was read once more, which found V1 to V5 in the ring's regulator that comes next. A reading of the mismatched die and of the verification's cost found X1 to X8, and a reading of the plan's change for them Y1 to Y5. Runs of the oscillator driving the switch found Z1. Each case below gives its failing case, its severity, the fix and the test or run that covers it. The logic bench (``tb/logic_bench.cpp``) runs at tt only, with the model's table at tt, and gates row ``logic_bench``. The model cases (``tb/model_cases.cpp``) run in the model bench at every corner and print ``case_NAME`` as 1 or 0. They gate nothing, and their misses are listed in ``signoff/pending``. Figures of the cases X1 to X8 and Y1 to Y5 are from the CI run on a clean clone of commit edbe185, which ran every bench at every corner, and from its benches' logs. The earlier cases keep the figures of the CI run of commit 0616ef3 where their text names no other run. The crossings (``make crossings``, ``doc/crossings.md``) and the doubled wire loads (``make wires2x``, ``doc/wires2x.md``) are run outside CI.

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
     - The logic bench's ``band_edges`` steps the target by 0.5 % across band 14 at tt and requires lock with ``vctrl`` within 0.20 to 0.50 V. The model case ``cold_start_header`` (``tb/model_cases.cpp``) starts cold at every N at every corner with the same check, and ``vctrl`` settled within 0.304 to 0.385 V. The model bench's fit prints ``vmid`` at each corner (0.345 to 0.355 V). The oscillator bench's rows ``band_low``, ``band_high`` and ``band_overlap`` run at every corner at −40 and 125 °C (lowest frequency 1.04 to 3.02 GHz, highest 7.55 to 15.35 GHz, least overlap 16.9 %), and its ``step_max_pct`` gives the largest step (3.13 % at tt, 4.13 % at ss, ``vco_step_ss`` in ``signoff/pending``). ``vmid`` at the crossings is in ``doc/crossings.md`` (``bias_vmid_crossings`` in ``signoff/pending``).
   * - R2
     - The search judged the end codes at ``vmid``, so a target that code 0 reaches only near 0.45 V was declared a failed calibration.
     - major
     - The final code is always counted. At code 0 or 127 the loop is closed all the same, and failure is declared only when lock does not follow within 2 µs.
     - The logic bench's ``end_codes`` puts the target in codes 0 (at 0.35 and 0.45 V), 1, 126 and 127 (at 0.25 and 0.35 V), each of which must lock, and a target beyond the fastest band is the case where calibration fails. Row ``logic_bench`` at tt.
   * - R3
     - A PTAT-only bias and K_VCO/f from 0.4 to 0.6 spread the loop gain 2.56:1, more than the 2.5:1 that 6 to 15 MHz allows.
     - major
     - A CTAT share holds I·R within ±10 % over temperature, K_VCO/f is held to 0.6 to 0.75, and the loop gain budget is 2.0:1.
     - Rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` of the model bench at every corner, met over the nominal die and three mismatch dies with 7.29 to 12.38 MHz and at least 60.0° (U2), and over the nominal die and the three dies chosen from 32 with 8.07 to 11.07 MHz and at least 61.5° in the CI run of commit edbe185. The model bench prints ``loop_gain_spread`` against the 2.0:1 budget (1.20 at tt, 1.30 at ss and 1.22 at ff). The planted fault ``tests/faults/pump_unit_leg.patch`` must move ``bandwidth_high`` past its limit, and did in earlier CI runs (17.61 MHz at ff in the run of commit 1bf66ff). The oscillator bench prints the gain at the band nearest 6.5 GHz (``kvco_per_v``, 0.62 to 0.68 of f per volt at every corner and both temperatures), and ``doc/crossings.md`` gives the model's rows at the crossings.
   * - R4
     - A PTAT header current made a locked ring drift 0.34 %/K, so 15 to 25 K of warming pinned ``vctrl`` at the floor.
     - major
     - The header current comes from the temperature-flat sum, and the fine range holds 4 % for drift over 100 K.
     - The model bench's fit measures the ring's drift over 100 K at a fixed band and ``vctrl`` at each corner (``temperature_drift``, −2.47, −1.79 and −4.97 MHz/K at tt, ss and ff). The model cases ``temperature_ramp_10us`` and ``temperature_ramp_100us`` ramp a locked loop through 100 K, once in the searched band and once locked 3.2 % off the band's centre. They pass at tt and ss. At ff both clear lock, and the loop off the band's centre does not relock, which is a listed miss (``model_cases`` and ``vco_drift_budget`` in ``signoff/pending``).
   * - R5
     - The 10 µA bias leg's noise, mirrored to the ring's milliamps, gave −62 dBc/Hz at 1 MHz and 8.9 ps rms.
     - major
     - The header's gate is filtered by an RC with its pole at 0.5 MHz or below, and start-up waits for it.
     - Row ``jitter`` of the model bench at tt (``benches/noise.sh``). Its bias source is the ``.noise`` of the header's gate after the RC, with the bias block in place, and gives 0.22 ps of the 1.37 ps (2.7 % of the variance). Every jitter figure is an estimate with the simulator's default flicker (U6). ``doc/plots/phase_noise_tt.png`` and the datasheet show the phase noise by source.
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
     - The divider bench prints the modulus-control slack (``mc_slack_ps``) at 7.8 GHz at ss at both temperatures beside row ``divider_range`` (about 210 ps at −40 °C and 204 ps at 125 °C), and the worst of five mismatch seeds (``mc_slack_mismatch_ps``). Its move with doubled wires is in ``doc/wires2x.md``.
   * - R10
     - About 550 to 600 devices and 400 ns put the closed loop at 10 to 40 minutes a corner, and the whole run at 46 to 99 minutes on 8 cores.
     - major
     - CPU budgets per bench, a timed 20 ns slice of the loop deck, and the two-run form where a corner exceeds 30 minutes.
     - The loop bench prints the CPU time of each part at every corner (1433, 1378 and 1435 s for the two runs at tt, ss and ff), the model bench that of its fit, noise estimate and cases, and ``.ci/run`` its elapsed time (the benches of the final run took 2932 s on 8 cores before its faults). ``doc/notes/loop-cpu-time.md`` keeps the timed slice.
   * - S1
     - The reference monitor samples a 125 MHz reference toggle on ``div``. When a trial band puts ``div`` near 125 MHz (code 64 at N = 20), every sample reads the same value, the monitor flags a lost reference after nine cycles, and the search restarts forever, so 5 GHz never locks with a healthy reference.
     - major
     - The monitor samples a three-bit Gray count of reference edges on the falling edge of ``div``, which no rate of ``div`` from 36 MHz to 1.15 GHz can alias.
     - The logic bench's ``cold_start_every_n`` starts cold at every N from 13 to 26 with the monitor active. The planted fault ``tests/faults/ref_monitor_toggle.patch`` brings the toggle back and is caught by row ``logic_bench`` (613 failures on the monitor of this tree, by a run of the logic bench on the patched copy).
   * - S2
     - With ``vctrl`` pinned and the ring 1 % slow at N = 26, windows of 32 reference cycles count 32, 32, 31. Two windows of 32 declare lock, and only a miss of two counts clears it, so a loop that slips cycles at up to 3 % error is reported locked.
     - major
     - A transistor lock window (``spice/lock_window.sp``) flags a difference of the up and down pulses wider than a stated width, and lock is declared and kept only while that flag stays clear.
     - The slipping cases of ``tb/slip_cases.hpp`` pin ``vctrl`` with the ring 0.5, 1, 2 and 3 % off at N = 13 and 26, from a cold start and from lock, with both widths, and none may be reported locked. They run in the logic bench at tt and as the model case ``slipping`` at every corner with the fitted widths (32 runs, none missed). The lock window's own mismatch is not simulated (``lock_window_mismatch`` in ``signoff/pending``).
   * - S3
     - With a header pole of 0.22 MHz at slow passives, 6 % of the header gate's swing remains after the 2 µs wait, and the ring was assumed to run 20 % slow, so the search would keep a wrong band.
     - did not hold
     - None needed in the circuit. The pole was simulated at 0.224 MHz with slow passives and 0.485 MHz with fast ones, and the ring moves 0.14 % per 10 mV of header gate. After 2 µs the gate is within about 30 mV of its final value, or 0.4 % in frequency, well inside the search's count resolution of 3 %.
     - The oscillator header probe in ``doc/notes/vco-header-settling.md``. The model case ``cold_start_header`` locks and hands over at every N at tt, ss and ff with the header's measured settling (``header_time_constant``, 486, 518 and 336 ns).
   * - S4
     - Only the clock switch was to be simulated with mismatch. An SCL latch pair of four-fin devices has an offset sigma near 21 mV against a swing of a few hundred millivolts, and the pump's up and down currents are the main random cause of spur and static phase offset.
     - major
     - Short fixed-seed mismatch runs in the divider bench at 7.8 GHz and in the pump bench, with the worst seed in the rows and the pump's mismatch passed to the model and the datasheet.
     - The model bench's fit runs the bias, PFD and pump with eight fixed seeds and passes three dies to the model (U2 and U3). The worst (up − down)/mean at 0.35 V is −2.34, −2.79 and 1.32 % at tt, ss and ff, and ``cold_start_header`` locks with the worst seed at N = 13 and 26. The pump bench runs eight mismatch seeds on the bias, PFD and pump at every corner (``spur_dbc`` and ``static_offset_worst_ps``), with the worst spur at −70.08, −74.02 and −64.22 dBc. The divider bench runs five mismatch seeds at 7.8 GHz at ss at both temperatures, all counting right (``seeds_failed``).
   * - T1
     - The 400 ns loop run stopped at a fixed time, and at ss its slow closed-loop pole near 97 ns still decayed through the last 20 cycles, so the 8.7 ps error and 7.2 ps offset there were a tail.
     - major
     - Lock also needs the loop to have settled: the mean errors of the window's first and last ten cycles agree within 1 ps.
     - ``loop_measure`` and its tests in ``measure/tests/test_waveform.cpp``, with settled and unsettled drift of either sign. Rows ``lock_typical`` and ``lock_corners`` of the loop bench. The settling run locks at every corner with the means of the window's halves within 0.45, 0.60 and 0.12 ps at tt, ss and ff. Each run of ten cycles on transistors is read across its first pulse net of the mean of the two runs, and both correct at every corner, with net changes of ±1.65, ±1.33 and ±2.16 mV at tt, ss and ff (``correction_measure --against``, its tests in ``measure/tests``, ``doc/notes/loop-first-correction-ff.md``).
   * - T2
     - ``hold`` shut the pump's sinks and the replica amplifier's tail, so ``vbp`` railed and the first ten cycles after release pumped 3.1 fC of net down charge each.
     - major
     - ``hold`` steers both currents into the dummy branch with the sources and the amplifier running, and still ties ``vctrl`` to ``vmid``.
     - ``benches/pump_hold.sp`` at tt and ss (``doc/notes/pump-hold-bypass.md``), a deck outside ``signoff run``. The model bench's fit measures the mean charge of the first ten cycles after release at each corner (``hold_release_charge``, −0.13, −0.11 and −0.18 fC at tt, ss and ff), and the model carries it.
   * - T3
     - The band search and gain runs simulated the whole PLL, about 8 minutes before a 27-minute loop run.
     - major
     - The search and gain run on the oscillator with its real loads, and each part's CPU time is printed. Where the whole bench exceeds 30 minutes a corner, the settling run with a fitted oscillator and divider and ten cycles on transistors serve in its place.
     - The loop bench prints the CPU time of the search and gain (157 to 162 s), of the preset and of the two runs at every corner, and ``.ci/run`` its elapsed time. The two-run form ran at every corner, with the ten cycles started from the pump's operating point (``doc/notes/loop-pump-start.md`` and ``doc/notes/loop-cpu-time.md``).
   * - T4
     - ``vmid`` pulls the filter with a time constant near 145 ns at tt and 211 ns at ss, so the first count of the search saw 19 to 25 mV of error.
     - minor
     - The sequencer waits 150 reference cycles (0.6 µs) with ``hold`` high before the search, and the stale comment on the ``vmid`` mirror is corrected. Since the filter's resistor rose to 9.0 kΩ the fitted constant is 191 ns at tt; at the lifted tuning leg's lower gain, a start 0.15 V away leaves about 0.4 % of frequency after the wait (``doc/notes/vco-tuning-leg-shifted.md``).
     - The logic bench's cold start at every N at tt. The model case ``cold_start_header`` at every corner, with the fitted pull of ``vmid`` on the filter (``hold_time_constant``, 65.6, 99.0 and 40.1 ns at tt, ss and ff, since the hold pulls the filter's capacitor directly, U5).
   * - T5
     - A run started in lock does not give the static offset, because 1 mV of preset error in ``vctrl`` still shows as 6 ps after 100 ns.
     - major
     - The offset is the mean error of the settled run's last ten cycles. The pump bench's zero-charge phase gives it at every corner with mismatch.
     - Row ``phase_offset`` of the loop bench, the mean of the settling run's last ten cycles at every corner (3.04, 3.55 and 2.58 ps). The model bench's fit finds the zero-charge phase of the PFD and pump without mismatch at each corner (``zero_charge_phase``, 3.43, 3.10 and 4.26 ps), and of each mismatch die, which the model carries. The pump bench finds the same phase with mismatch (``static_offset_ps`` 3.10, 3.01 and 3.62 ps, and ``static_offset_worst_ps`` 9.52, 12.65 and 8.11 ps at tt, ss and ff, ``pump_mismatch_budget`` in ``signoff/pending``). The datasheet gives all three.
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
     - The logic bench's static errors and pinned loops with the wide width. The model bench's fit measures both widths on transistors at each corner (``lock_window_narrow``, 24.3 to 48.3 ps, and ``lock_window_wide``, 671 to 681 ps), and ``benches/lock_window.sp`` is the block's own deck.
   * - T9
     - Power-down waited for ``on_ref``, which needs reference edges, so it never completed during a loss.
     - minor
     - Power-down may also follow the park of a lost reference.
     - The logic bench's ``power_down``, with a power-down request in lock and during a loss of the reference. The datasheet states that a loss of the reference while powered down stops the tile clock. The clock switch also leaves a stopped PLL clock, through a reset of its PLL chain from the reference side, and the switch bench's stopped cases reach the reference within about 2.2 reference cycles with no short pulse (``stopped_pll_cycles``, ``doc/notes/clock-switch-stopped-pll.md``).
   * - T10
     - The pump bench fails at ss at −40 °C and then prints stale values as figures, prints no ``spur_dbc``, and names its window figures with a dot.
     - major
     - A failed analysis fails the bench, the figures are renamed, and the spur is computed at lock with the corner's oscillator gain.
     - The pump bench's row ``reference_spur`` at every corner fails its analysis with a message rather than printing stale values; it gave −70.08, −74.02 and −64.22 dBc at tt, ss and ff for the worst seed, now that the bias starts under mismatch (U1). ``make crossings`` runs it at the four crossings (``doc/crossings.md``).
   * - T11
     - The worst of 30 mismatch seeds gives a 45.9 % pulse at ss against the 45 % limit, and the bench takes 15 to 17 minutes a corner.
     - major
     - Widen the margin to the 47 % budget and bring the bench within 5 minutes.
     - The switch bench's row ``switch_pulse`` at every corner over 30 mismatch cases (worst 48.9 %, 48.0 % and 49.0 % at tt, ss and ff, in 195 to 240 s of CPU a corner), and its doubled wires in ``doc/wires2x.md``.
   * - T12
     - The ring moves 2.2 of f per volt of its own supply, so a 35 mV step moves it 7.7 %, more than a locked loop can follow.
     - major
     - Supply moves larger than about ±13 mV come as a voltage-scaling request, which relocks, and the datasheet states the pushing.
     - The logic bench's voltage-scaling request while locked. The model cases ``supply_step_10ns`` and ``supply_step_100ns`` step the supply by 35 mV at N = 13 and 26 with the pushing measured at the corner (``supply_pushing``, 15.06, 14.38 and 13.82 GHz/V at tt, ss and ff). The loop keeps to the lock rules, but the tile sees periods down to 143.49 ps, so these cases stand as listed misses (``model_cases`` in ``signoff/pending``, ``doc/notes/cases-supply-step.md``). ``supply_step_after_request`` relocks 2.73 to 2.99 µs after the request. ``supply_ramp`` passes at tt, misses at ss with a shortest tile period of 153.80 ps and clears lock at ff (``doc/notes/cases-supply-ramp-ss.md``). The ring's regulator is to bring these cases within a ride-through (V5). The datasheet states the pushing and the drift that a locked loop follows.
   * - T13
     - Lock was cleared at the first excursion past the lock window, so a small droop at hand-back turned into endless relocks.
     - major
     - Once declared, lock is cleared only when the flag stays set for about 0.5 µs (128 cycles of a saturating up/down count), or when counts miss by two or two windows do not sum to 64.
     - The flag excursion of ``tb/slip_cases.hpp``, 0.25 µs out of the window with lock kept, in the logic bench at tt and as the model case ``flag_excursion`` at every corner. The pinned loops of S2 must lose lock.
   * - U1
     - With threshold mismatch on every device of the bias, ``vmid`` lay between 0.010 and 0.511 V over eight seeds at tt, and seed 7 at ff stayed in the zero-current state, so the pump bench gave no spur at ff. The PTAT pair's one-fin device alone had 30 mV of sigma against 54 mV of PTAT voltage.
     - blocker
     - Every pair whose offset sets a current is wide, stacked and degenerated by a resistor (PTAT pair 256 and 2048 fins by 8 gates, output and ``vmid`` mirrors by 8 gates), and the start-up leg copies the core's own current and releases at a quarter of it. ``doc/notes/bias-mismatch.md`` gives each size.
     - The bias bench at every corner over seeds 0 to 8 from supply ramps of 5 ns and 1 µs: ``bias_vmid_spread`` 8.7, 12.1 and 13.8 mV, ``bias_output_spread`` 4.15, 3.87 and 4.33 %, ``bias_start`` 0 at tt, ss and ff. ``bias_vmid_supply`` gives 0.113 mV/mV at ss against 0.05 (``signoff/pending``). The pump bench at ff with the bias's mismatch gives a spur of −64.22 dBc at its worst seed. ``make crossings`` runs the bias bench at the four crossings (``doc/crossings.md``).
   * - U2
     - With mismatch on the pump alone the down current spread from 31.6 to 85.9 µA at tt against 41.7 µA, and the bandwidth follows the current, so such dies reach about 21 and 24 MHz at tt and ff, while the rows carried only the nominal die.
     - major
     - The reference mirror is 72 and 80 fins by 24 gates, the sink's unit 6 fins by 3 gates, and the replica amplifier's pairs 8 fins by 4 gates with 8 by 8 loads (``doc/notes/fit-pump-mismatch.md``). The fit passes the seeds of lowest and highest current and of largest zero-charge phase to the model, whose rows are the worst over them and the nominal die.
     - Rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` over the nominal die and seeds 5, 6 and 2: 7.79 to 11.58 MHz and 62.3° at tt, 7.29 to 10.98 MHz and 60.0° at ss, 7.88 to 12.38 MHz and 62.8° at ff. The fit's eight seeds of the bias and pump together still spread the down current by 33.7, 27.5 and 38.6 % (3σ) against ±10 %, and (up − down)/mean by up to 10.1 % (3σ) at ss at 0.50 V against 5 % (``pump_mismatch_budget`` in ``signoff/pending``).
   * - U3
     - The model scaled the two currents only, so a 7.5 % mismatch moved its settled offset by −3.2 ps against −16 to −20 ps in the pump bench, and no model test set a mismatch.
     - major
     - Each die carries its own currents at 0.20, 0.35 and 0.50 V and its own zero-charge phase, and the model's correction at the end of the pulses cancels the pulses' own net charge at that phase (``doc/notes/model-mismatch-offset.md``).
     - ``model/tests/test_mismatch.cpp``: pulses alone with 10 % mismatch and a 50 ps reset delay settle at the closed form's −5.0 ps, a die settles at its own zero-charge phase of 0, −16 and +9 ps, and the worst die of each row is taken in both orders. They run in ``make check`` and CI. The pump bench's worst seed now gives a static offset of 9.5, 12.7 and 8.1 ps at tt, ss and ff.
   * - U4
     - At N = 26 in lock, a reference stopped for 4 to 32 ns at 16 phases of the lock window left the monitor waiting nine ``div`` cycles, and the loop won back the lost phase with the ring at up to 6.74 GHz, tile periods of 148.5 ps and the lost-reference bit clear.
     - major
     - In lock a ``div``-domain copy of lock selects a limit of one missing reference edge, and the limit of nine stays before lock (``doc/notes/ref-monitor-gap-in-lock.md``).
     - The logic bench's reference gaps of 1 to 11 periods at 16 phases of the lock window at N = 26 (176 cases, none failed), each judged by the 154 ps rule and the sticky lost-reference bit. The planted fault ``tests/faults/ref_monitor_toggle.patch`` is caught by row ``logic_bench``.
   * - U5
     - The hold pulled ``vctrl`` through the filter's resistor with a time constant of 284 ns at ss, so the 0.6 µs wait left 12 % of the offset and a relock from 0.20 V cost one more lock window.
     - minor
     - The hold ties both ``vctrl`` and the filter's zero node to ``vmid`` through their own pass gates, so the capacitor is pulled directly.
     - The fit's hold deck (``hold_time_constant``, 65.6, 99.0 and 40.1 ns at tt, ss and ff). The relock row is the worst of relocks from the search's lock and from locks at 0.20 V and 0.495 V: 2.592, 2.592 and 2.464 µs at tt, ss and ff. The lock at 0.20 V closes on a code that the bench writes faster than the search's, and the ring then drifts at most 6.8 %, which the fine range allows for temperature and supply (``doc/notes/relock-floor-ff-cold.md``). ``doc/notes/relock-window-top.md`` gives the reason for 0.495 V.
   * - U6
     - The kit's cards set no flicker parameters, so the jitter's flicker came from the simulator's defaults, and the ring's supply pushing of 13.6 GHz/V was left out.
     - major
     - Every jitter figure is labelled with its flicker's origin, and the datasheet gives it with ten times that flicker and with a white supply noise of 100 nV/√Hz from 10 kHz to 1 GHz. The ring's regulator comes later.
     - The model bench at tt: 1.37 ps (row ``jitter``), 1.77 ps with ten times the flicker, and a supply share of 17.3 ps at 15.06 GHz/V (``doc/notes/ring-supply-noise.md``), both printed as figures that gate nothing.
   * - U7
     - ``doc/crossings.md`` held 13 runs of 20, wrote seven runs that never began as failures, and ``doc/wires2x.md`` held 2 runs of 22 with the loop bench left out.
     - major
     - A run that never began is written as not run, and the loop bench is in both sweeps.
     - ``doc/crossings.md`` and ``doc/wires2x.md``, with the counts of runs that each holds, both run to their end on commit 620084b, the tree of the final CI run apart from records: 23 of the 28 crossing runs ran and 5 failed, and 45 of the 46 doubled-wire runs ran and 1 failed. Their misses are listed in ``signoff/pending``.
   * - U8
     - Figures were cited to notes that did not hold them, the README's run had no committed record, this table described the design before the bias, pump and switch changed, and the datasheet said that existing benches did not exist.
     - minor
     - ``doc/results.py`` writes ``doc/results.md`` from the run's report, ``make datasheet`` regenerates the datasheet and its plots from the same run, and the notes cited by ``signoff/pending`` hold their figures.
     - ``tests/results_test.py`` in ``make check``. This table's figures come from the CI run of commit 0616ef3, and ``doc/results.md``, ``doc/datasheet.md`` and its plots are generated from it. The datasheet's generator now reads the configuration's rows beside the limits file's (``doc/notes/datasheet-row-count.md``).
   * - V1
     - A regulated rail at 0.58 V leaves the band bank short of 6.5 GHz at ss (about 6.4 GHz at 125 °C), and a reference that cancelled the whole drift would leave 6.3 GHz at −40 °C.
     - blocker
     - The rail is set at 0.665 V less the dropout less its 3σ spread, its reference's slope only brings the drift within 4 %, and the ring is resized for 6.5 GHz at ss from that rail.
     - Not built yet (``ring_regulator`` in ``signoff/pending``). The oscillator bench's rows on the regulated ring will cover it.
   * - V2
     - A reference mirrored like ``vmid`` would move about 0.63 mV per mV of supply, so the regulated ring would still push 1.4 of f per volt.
     - major
     - The reference's mirrors are cascoded or stacked, to at most 0.045 mV/mV.
     - Not built yet. The supply bench with the real bias will cover it. ``bias_vmid_supply`` already shows the unregulated ``vmid`` at 0.048 to 0.113 mV/mV.
   * - V3
     - An amplifier input pair in 100 µA gives about 8 nV/√Hz on the rail, or 1.3 ps, against a share of 0.5 ps.
     - major
     - The amplifier may take 300 µA for a share of 0.8 ps, the reference has 0.3 ps, and the total budget is 2.7 ps rss.
     - Not built yet. The noise estimate will take the regulator's sources.
   * - V4
     - A reference filter below 100 kHz is still about 160 mV low after the 2 µs wait.
     - major
     - The reference's filter is precharged during the wait with its resistor bypassed.
     - Not built yet. The model's cold start and a wake from power-down with the reference settling will cover it.
   * - V5
     - Even at 0.1 to 0.15 of f per volt a 35 mV step gives tile periods of 153.2 to 153.7 ps, and a monitor limit of two ``div`` cycles misses a gap of one reference period.
     - major
     - A ride-through holds lock with no period more than 0.5 % below the locked period, and the 154 ps rule stays with the hand-back. In lock the monitor trips at the first missing edge.
     - The monitor's part is built (U4), and the logic bench's gap of one period passes at all 16 phases. The ride-through rule comes with the regulator, and the model's supply cases judged by it are not run yet.
   * - W1
     - In the fractional mode the PFD would see every period that starts an N = 15 one oscillator period short, because only N = 15 ends on a divide-by-5 cycle.
     - blocker
     - A ``static_dff`` retimes ``div`` by one prescaler cycle onto the load edge, and the PFD, the logic and the modulator take that edge.
     - Not built yet (``fractional_mode`` in ``signoff/pending``).
   * - W2
     - P and S had one prescaler cycle to settle at 7.8 GHz at ss, about 0.4 ns for the modulator's clock, output and route.
     - major
     - The retiming of W1 gives P and S a whole division period, and the co-simulation's bridge delays match the logic's.
     - Not built yet.
   * - W3
     - The modulator's quantization noise and the ring leave about 3.8 ps at 3 to 5 MHz, against a fractional budget of 3 ps.
     - major
     - An added RC pole in the fractional mode, a window of 3 to 6 MHz, and a budget of 3.5 ps rss with each share labelled.
     - Not built yet.
   * - W4
     - The bleed's 8 fC a cycle gives a reference spur near −25 dBc.
     - major
     - The added pole, and a fractional reference-spur row.
     - Not built yet.
   * - W5
     - Forty transistor cycles cannot show fractional lock, because the slowest pole's time constant reaches 232 ns.
     - major
     - Fractional lock is judged in the model over at least 1 µs, and the transistor run shows the count and the sign of the correction.
     - Not built yet.
   * - X1
     - The model's agreement of 10.4 to 12.3 % measured the settling run's start more than its step: the pump's stacks were not preset, so ``vctrl`` drifted by −0.26 to −0.54 mV in the first cycle, and the model started from its own settled phase.
     - major
     - The settling run starts from its operating point with every node settled, runs one reference cycle in phase, and takes the 200 ps step as a change of the reference's delay. The model starts from the transistor run's first error.
     - Row ``model_agreement`` at every corner, with ``start_drift_mv`` printed beside it: 4.61 % at tt, 5.62 % at ss and 7.64 % at ff, with drifts of −0.11, −0.07 and −0.10 mV, in the CI runs of commits 423a410 and 85ee17e, and 12.65, 12.06 and 11.50 % with drifts of −0.05, +0.06 and −0.08 mV after the pump's resize in the CI run of commit edbe185 (``doc/notes/loop-model-agreement-trims.md``).
   * - X2
     - The gap cases ran fewer cases than they counted: a stop dropped rising edges, a reference stopped high was never run, and N = 13 was not run.
     - moderate
     - A stop holds the reference's level, each case shows the bit clear and the tile on the PLL before the gap, the hold has a bound, and the cases run at N = 13 and 26.
     - The logic bench's gap cases: a stop holds the reference's level, and 1056 cases run (one to eleven periods at 16 phases, N = 13 and 26, reference duty 50/50, 40/60 and 60/40), each showing lock, the tile on the PLL and ``REF_LOST`` clear before the gap, and ``REF_LOST`` set and cleared by a write after it. The hold is judged within 16 ns of the first missing edge (10.5 to 13.9 ns). None missed. Row ``logic_bench``. The first run of these cases found a fault of the model's filter, which put ``vctrl`` on the supply after a correction just below ground (``doc/notes/model-filter-rail-correction.md``).
   * - X3
     - A ring pinned 3 % fast in lock sets ``REF_LOST`` with the reference present, and the slip cases never check the bit.
     - moderate
     - The slip cases check ``REF_LOST`` as documented, and the datasheet gives the rule.
     - The slip cases check ``REF_LOST``: a locked ring pinned 2 % or more fast sets it at about 0.11 µs, before the lock detector clears lock, and at 0.5 and 1 % lock clears first and the bit stays clear. ``doc/registers.md`` and the datasheet give the rule. Row ``logic_bench``.
   * - X4
     - The monitor's margin rests on a reference duty cycle of 50 %, which nothing states, and leaves 0.4 ns in the fractional mode.
     - moderate
     - The reference is taken at 40 to 60 % duty, and the monitor keeps 1 ns of margin over that range in both modes.
     - The excursion and gap cases run at 50/50, 40/60 and 60/40 duty, and every case checks that the monitor's sample lies at least 1 ns from the count's step in lock (1.99 ns at 50 %, 1.59 ns at 40 and 60 %). ``doc/registers.md`` names the edges and the datasheet the 40 to 60 % range. With WIDE_SEL at 1 a loop held locked at the wide window's width keeps 0.92 ns (``monitor_margin_wide`` in ``signoff/pending``, ``doc/notes/ref-monitor-duty.md``). The fractional mode is not built.
   * - X5
     - At ss and 0.50 V the pump's steering switches leave the up source 78 mV against a saturation voltage near 0.22 V, and at trims 10 and 11 the replica amplifier runs out of range.
     - major
     - Steering switches sized for a real drop of 30 mV at the largest trim, and every trim measured at 0.20, 0.35 and 0.50 V.
     - The pump bench's rows ``pump_match_tTT_vLLL`` at every trim and level and ``pump_down_spread_tTT`` at every trim, at every corner, over 32 dies from two operating points of each copy (``benches/pump_dies.sh``). NP4 and NP5 are 32 fins and drop 24 mV at 52 µA, NN8 and NN9 20 fins and drop 25 mV at 50 µA, at ss and trim 11. Worst match 1.45 % at tt, 4.09 % at ss (trim 11, 0.50 V) and 1.06 % at ff, worst down spread 6.57, 5.53 and 7.48 %. The model takes its currents per trim from the same operating points. ``doc/notes/pump-headroom-32-dies.md``.
   * - X6
     - The mismatch at ss and 0.50 V comes from the triode up source and the steering pairs, not from the sink mirror that earlier attempts resized.
     - major
     - X5's headroom, then steering pairs sized for matching.
     - As X5. The up source NP3 is 32 fins by 2 gates, and the replica amplifier's pairs moved to rvt with lvt loads, so each pair keeps at least 0.13 V at its own end of the window. Row ``pump_static_offset`` takes the die of largest zero-charge phase of 32: 8.94 ps at tt and 8.10 ps at ff, and −15.34 ps at ss, where the PFD's and the switches' edges set it (``pump_static_offset`` in ``signoff/pending``).
   * - X7
     - Eight seeds understate the bias's spread by about 1.5 times, and ``vmid`` leaves ±15 mV at ff over 32 dies.
     - major
     - Every static spread is taken from at least 32 dies in operating-point runs of many copies, and the bias is resized for it.
     - The bias bench reads ``vmid``, its outputs and its supply sensitivity over 32 dies in one operating-point run (seeds 0 to 8 still ramp the supply). The core, the CTAT feed, the output mirrors and the sinks were widened: ``bias_vmid_spread`` 7.12, 12.81 and 12.44 mV and ``bias_output_spread`` 2.54, 2.37 and 2.65 % at tt, ss and ff. ``doc/notes/bias-spread-32-dies.md``.
   * - X8
     - CI took about 450 CPU-minutes, and its model bench, at a niceness of 19, timed out under load at every corner.
     - blocker
     - The limits file starts the longest chains first, no bench runs below another's priority, time steps follow each band's period, transients stand only where a figure needs them, the loop runs one ten-cycle run on transistors, and the pump's fault aims at a copy of ``bandwidth_high`` at tt.
     - ``.ci/run`` prints its elapsed and CPU time: 35 min 32 s and 239 min 30 s of CPU in the CI run of commit 6415bd0, 41 min 13 s and 290 min 34 s in that of commit 423a410, 36 min 53 s and 252 min 02 s in that of commit 85ee17e, and 38 min 02 s and 252 min 27 s in that of commit edbe185, over the 30 minutes and 180 CPU-minutes. Each bench prints ``cpu_seconds`` (``doc/notes/ci-time.md``), and the switch bench runs at 50 steps a cycle. ``ci_time`` in ``signoff/pending`` while a share is missed.
   * - Y1
     - A 30 mV switch drop still leaves the up source 0.135 V at the window's top at ss and trim 11, with a slope of 0.35 % per mV.
     - major
     - The slope at the window's ends is measured at ss, and the amplifier's and steering pairs' offsets are sized against it.
     - Measured at ss, trim 11 and 0.50 V on the nominal die with ``vbp`` held: the up current moves −0.29 % per mV of ``vctrl``, and 1 mV of the amplifier's offset moves the match by 0.23 %. The match rows over 32 dies as in X5.
   * - Y2
     - The divider bench runs 17 to 21 steps a cycle above 7.8 GHz, and at 50 it would cost about four times its share.
     - major
     - The count is a logic result, so the bench keeps its step of 6 ps and is checked once at 2 ps at its top rungs.
     - ``doc/notes/divider-bench-step-check.md``: at ss at both temperatures every count held at 7.8 to 9.6 GHz at 2 ps, and the 6 ps bench reads the modulus-control slack 1.5 to 2.5 ps lower.
   * - Y3
     - The benches' shares added up to about 230 CPU-minutes at the rules, not 200.
     - major
     - CI's limit is 180 CPU-minutes before the regulator and the fractional mode and 220 with them, and a bench over its share cuts work, never a rule.
     - As X8.
   * - Y4
     - A plain steered operating point of the pump opens the replica loop and reads its match wrong.
     - moderate
     - Two operating points of each copy, the second steered with ``vbp`` held at the first's value.
     - ``benches/pump_dies.sh`` runs an idle copy and a steered twin of each die and trim, the twin's ``vbp`` and ``vdum`` driven from the idle copy's. Against a transient of the nominal die at ss with both sides raised: −0.95 against −1.16 % at trim 11 and 0.50 V, +0.02 against −0.33 % at trim 01 and 0.35 V, and −16.02 % on the old pump against the review's −15.9 %.
   * - Y5
     - The fractional lag is 0.8 ns ± one oscillator period, and only one pair of edges clears a modulator step.
     - moderate
     - In the fractional mode the count steps on the reference's rising edge and is sampled on ``div``'s falling edge.
     - Not built yet.
   * - Z1
     - ``clk_pll`` from one 3:3 inverter on ``p1`` ran 56 to 58 % high, so tile pulses fell to 38.8 %.
     - major
     - 8:4 inverters on ``p1`` and ``n1`` with keepers, and an 8:6 driver.
     - The switch bench's oscillator dies, row ``switch_pulse``.
