# Loop model

The loop model is an event-driven simulator of the PLL at one corner. Time jumps from one event to the next: a reference edge, a half cycle of the ring, a `div` edge, the end of the PFD's reset, the lock window's deadline, or a change that the logic makes. Between events the pump current is constant, so the filter's state is advanced in closed form and the ring's phase is integrated from its gain table over that state. The control logic (`rtl/`) is not part of the model itself. The logic testbench Verilates it and drives it at every event that moves one of its inputs or clocks.

You build the library and the tools with `make -C model`, and run the tests with `make -C model test`. Everything is written under `build/model`.

## Blocks

| Block | What the model does |
|---|---|
| Filter | R in series with C1, C2 across them. A constant current adds charge to C1·vzero + C2·vctrl, and the voltage across R settles with τ = R·C1·C2/(C1 + C2). vctrl stops at ground or the supply while the pump pushes into the rail. |
| Pump | Up and down currents from the table at the trim that the logic sets (00, 01, 10 and 11 for ×0.75, ×1.0, ×1.25 and ×1.5), each measured, not trim 01 scaled. Under `hold` both currents go to the dummy and vctrl and the filter's zero node are each tied to `vmid` through an equal switch resistance, fitted so that the slow mode gives the table's hold time constant. Under `pd` no current flows. |
| PFD | `up` rises on the reference, `dn` on `div`. Both fall one reset delay after the later of the two, so each pulse lasts at least the reset delay. At the end of each pair of pulses the pump adds a correction charge, so that the net charge of a cycle is zero with `div` after the reference by the table's zero-charge phase (below). |
| Lock window | `wide` is set when one pulse has run alone for longer than the table's narrow width (34.1 ps at tt), or its wide width with `wide_sel` (672.5 ps at tt), and is cleared by the rising edge of `clear`. |
| Ring | Frequency against vctrl in each band, interpolated between the measured points. Below the lowest point it falls linearly to the measured share at 0 V. Above the highest point it is held, because nothing above the pump's window was measured. `pd` stops the ring. |
| Divider | Counts ring cycles. `div` rises one divider delay after the ring edge that completes the count and stays high for one prescaler cycle of four ring cycles. P and S are loaded on the edge that ends `div`, so N = 4P + S applies from the next period. `div_rstb` clears the count, and the first `div` follows four ring cycles after release. |
| Clock switch | Two cross-coupled enable chains of two flip-flops, each on the falling edge of its own clock, into AND-OR. `on_ref` is the last flip-flop of the reference chain. Power-on reset clears both chains, and a stopped clock never releases its chain. |

The testbench knobs are the ring's scale (to place a target in a chosen band), an offset of the logic's copy of `div` against the PFD's copy, an extra current into vctrl (a static phase error), vctrl pinned at a value, and gaps in the reference.

## Parameter table

The model reads one table per corner, `params/tt.txt` at tt. Each line is `name value unit  # source`, where the unit may carry an SI prefix (`pF`, `uA`, `ps`, `GHz`). Every name must appear exactly once and name its source, and each of the 128 bands needs three or more points named `band_NNN_at_V`. A missing file, an unknown name, a value that is not a number, a wrong unit or a missing entry stops the model with the file and line.

`params/tt.txt` is generated: `fit_corner` in `benches/fit.sh` writes it into the model bench's run folder, and the file here is a copy from the model bench's run folder of the CI run that its third line names (commit e2d0f89). Its main figures:

| Parameter | tt | Source in the table |
|---|---|---|
| Filter R, C1, C2 | 9.0 kΩ, 13.5 pF, 0.36 pF | `spice/filter.sp` as netlisted |
| Pump up and down current at 0.35 V, trim 00, 01, 10, 11 | 31.52 and 31.52 µA, 41.98 and 41.97 µA, 52.42 and 52.42 µA, 62.86 and 62.86 µA | operating points of the nominal die |
| PFD reset delay (shortest pulse) | 45.4 ps | pump deck |
| Zero-charge phase | 1.81 ps | pump deck, over the whole ladder |
| Divider delay, `clk_p` rising to `div` rising | 46.3 ps | divider deck at 6.5 GHz and N = 26 |
| `vmid` | 0.3496 V | pump deck, operating point |
| Hold time constant | 65.6 ns | hold deck |
| Lock window widths | 34.1 ps, 672.5 ps | lock window deck |
| Ring at 0 V over ring at 0.35 V | 0.853 | oscillator deck, band 16 |
| Band curves at 0.20 to 0.50 V in 50 mV steps | 128 bands | oscillator deck, nine codes and three checks measured, the rest fitted |
| Supply pushing, temperature drift | 15.05 GHz/V, −2.47 MHz/K | oscillator deck, band 16 at its lock point |

The fitted model adds these names. A temperature takes no prefix, and a count is a whole number.

| Name | Unit | Meaning |
|---|---|---|
| `temperature` | C | corner temperature |
| `pump_up_current_trim_T_at_V`, `pump_down_current_trim_T_at_V` | A | the nominal die's currents at trim T (00, 01, 10, 11) and vctrl V (0.20, 0.35, 0.50), for example `pump_up_current_trim_10_at_0.20` |
| `pump_mismatch_worst`, `pump_mismatch_seed` | %, seed | worst signed (up − down)/mean at 0.35 V and trim 01 over the mismatch dies, and its seed |
| `DIE_seed` | seed | the mismatch seed of a die |
| `DIE_up_current_trim_T_at_V`, `DIE_down_current_trim_T_at_V` | A | the die's currents at every trim and level, named as the nominal die's |
| `DIE_zero_charge_phase` | s | the die's own phase of zero net charge at 0.35 V and trim 01, `div` after the reference |
| `header_time_constant` | s | header filter's settling from power-up, as a time constant of the ring's frequency |
| `hold_release_charge` | C | mean net charge per cycle over the first ten cycles after `hold` falls, positive up |
| `supply_pushing` | Hz/V | ring frequency per volt of vdd in the band for 6.5 GHz, at its vctrl |
| `temperature_drift` | Hz/K | ring frequency per kelvin in that band, at that vctrl, over the 100 K from the corner that the temperature ramp case covers |
| `vco_band_for_target` | code | the band that the search chooses for 6.5 GHz |

Every trim needs both currents at all three levels, for the nominal die and for each die. A table that lacks one fails with the first missing name, because a trim that fell back on trim 01's currents would hide the pump's behaviour at the larger trims, where its match is hardest to hold. Between 0.20, 0.35 and 0.50 V the currents are interpolated linearly, and beyond them they are held. A band table (below) gives the pump at trim 01 alone, and a loop built from it fails if the logic sets another trim.

## Mismatch dies

The fit runs `benches/pump_dies.sh` on the bias and the pump of the nominal die (seed 0) and of 32 mismatch dies (seeds 1 to 32). Each die carries its own threshold offset on every device of the bias, the PFD and the pump, and the bench takes its up and down currents at every trim and level from operating points, the steered ones with the up source's gate held at its idle value. These give the table's pump currents of the nominal die and of the three dies that the model takes.

| Die | Seed chosen, over seeds 1 to 32 at trim 01 and 0.35 V |
|---|---|
| `low_die` | lowest down current |
| `high_die` | highest down current |
| `offset_die` | largest \|up − down\|/mean, for the worst zero-charge phase |

One seed can stand for more than one die. The static match leaves out the PFD's skew and the pump's switching charge, so the offset die need not be the die of the worst zero-charge phase (`doc/notes/model-bandwidth-high-ff.md`). The zero-charge phase comes only from a transient, so the fit runs the pump deck of each chosen die at trim 01 and 0.35 V. The deck includes the die's own subcircuits, written with its offsets as numbers, because ngspice draws `agauss()` instance by instance in deck order and a fresh seed in a deck of other instances would give another die. The same transient gives the die's currents at trim 01 and 0.35 V. The two methods part by a fixed amount on every die, because the transient reads its currents 100 to 200 ps into a pulse, so the fit fails when the nominal pump deck parts from seed 0's operating points by more than 3 %, or a die's transient parts from its own operating points by more than 2 % beyond the nominal die's gap, which a deck of another die would show.

`Parameters::read` accepts a table with all three dies or with none, and a table with a die's line missing, garbled or unknown fails with its file and line. `model_rows` requires the dies. `Parameters::with_die` gives the loop with a die's pump and zero-charge phase in place of the nominal die's.

The zero-charge phase that the pump deck measures on a die already holds the overlap of that die's own unequal currents during the reset delay. The model's pulses give that overlap too, so the correction charge at the end of each pair of pulses is the negative of the pulses' net charge at the zero-charge phase φ0:

    Q = −(I_up·(τ + max(φ0, 0)) − I_dn·(τ + max(−φ0, 0)))

with τ the reset delay and the currents of the present trim. A die then settles at its own φ0 whatever its currents. Adding the overlap to φ0 instead would count it twice, for example 5.0 ps at 10 % mismatch and 50 ps. The release of `hold` takes the pulses' and the correction's charge in phase out of the measured release charge in the same way.

## Tests

`make -C model test` prints each test as it runs and the totals last.

| Test | Known answer |
|---|---|
| Phase step of 200 ps | e(t) = Δ·e^(−ζωn·t)·(cos ωd·t − ζωn/ωd·sin ωd·t) of the second-order type-II loop, within 2 % of the step at every reference edge over 6 µs |
| Frequency step of 0.1 % | e(t) = −(δ/ωd)·e^(−ζωn·t)·sin ωd·t within 2 % of its peak, and vctrl settling lower by δ·f/K |
| Divider | exactly N ring edges between `div` edges for N = 13 to 26, the divider delay after the ring edge, and `div` high for four ring cycles |
| Clock switch | a hand-over both ways between running clocks with no pulse shorter than half the ring's period, and no move to the reference while the ring is stopped |
| Filter | charge I·t and the step I·R·C1/(C1 + C2), steps that add up, the hold's time constant, and the rail |
| Parameter table | the tt table and a complete table of test values read in their units, every trim's currents among them, the pump's currents between their points, and 25 broken tables fail with their file and line: seven of them in a die's lines, a pump without trim 11, a die without trim 00, and trim 01's current under its name from before the trims. A table without dies reads where they are optional and fails where they are required. A band table gives trim 01 alone and fails at any other trim |
| Mismatch, closed form | with I_up = 1.1·I_dn and τ = 50 ps, the pulses' net charge at 0 and ±10 ps and the correction at 0, −16 and +9 ps and with the currents swapped, to 1e-21 C |
| Mismatch, pulses alone | with the correction cancelled by a steady current, the loop settles where the later up pulse of τ balances the down pulse, −τ·(I_up − I_dn)/I_dn = −5.0 ps, within 0.2 ps |
| Mismatch, a die's own phase | the same die settles at its zero-charge phase of 0, −16 and +9 ps within 0.2 ps, and at −16 ps the overlap's −5.0 ps and the correction's 0.44 fC / 40 µA = 11.0 ps add to it |
| Pump at each trim | the loop pumps the complete table's own currents at each of the four trims, which are not trim 01 scaled, and a loop from a band table fails at trim 10 |
| Mismatch, dies | a die's pump and phase replace the nominal die's at every trim, the sweep of every die follows each die's current, and the worst die of each row is picked in both orders and the first on a tie |
| Crossover, C2 = 0 | \|G\| = 1 at 10 MHz and a phase margin of atan(ωRC1) − ωT/2, 72.03° (79.23° before the delay) |
| Crossover with C2 | \|G\| = 1 and atan(ωRC1) − atan(ωRC1C2/(C1 + C2)) − ωT/2 at the crossover found |
| Band gain and lock point | the slope b + 2cv of a parabola through three points, and the lock vctrl and mean current of a straight band with a sloping pump |
| Extremes and sweep | the first least and greatest in four orders and a tie, and the sweep's extremes with the gain rising and falling with the code |
| Integrated jitter | a flat −120 dBc/Hz gives 0.3872 ps, and −90 dBc/Hz at 1 MHz falling as 1/f² gives 10.950 ps, from 10 kHz to 125 MHz at 6.5 GHz |
| Noise through the loop | the ring's and the bias's closed forms above a slow loop, N² times the pump, divider and reference inside the loop, and the resistor's noise against a nodal solution of the loop |
| Noise table | a complete table reads, its parts add up, and six broken tables fail |
| Ten times the flicker | the ring's 2L₁·10¹²·((1/f₁ − 1/f₂) + 10·f_c·(1/f₁² − 1/f₂²)/2) above a slow loop, the pump's (2π·i_n/I)²·(1 + 10·f_c/f)·N² at 10 kHz, the bias's flicker term ten times larger, and the white sources unchanged |
| Supply noise | k²·v_n²·(1/f₁ − 1/f₂) above a slow loop, 367.3 ps for 15 GHz/V and 100 nV/√Hz, ended at the noise's own band edge, and through a real loop equal to a ring part of the same level |
| Brackets | the complete tables' total with the supply is the rss of its parts, and a zero, negative or NaN scale, pushing or density, an inverted band, and a garbled or missing `supply_pushing` fail |

The response tests use a loop with ωn = 2π·0.5 MHz and ζ = 0.7, far below the reference, so that the sampled loop follows the continuous one. In the last run the phase step differed from its closed form by at most 0.78 ps and the frequency step by 0.61 ps of a 146 ps peak.

You can print the response of the tt loop to a phase step with

    build/model/bin/phase_step model/params/tt.txt 26 16 200

which starts the loop locked at N = 26 in band 14 and prints `div` minus the reference at each reference edge for 1 µs.

## Loop rows

`model_rows PARAMS [NOISE] [--spectra FILE]` prints the loop's rows of a corner from its parameter table, one `name = value` line each.

    build/model/bin/model_rows model/params/tt.txt

The table must hold the mismatch dies, as the copy in `params/tt.txt` and the table that the model bench fits at each corner do.

The loop is the linear charge-pump loop at each lock point. The pump's current is the mean of up and down at the lock vctrl and trim 01, the logic's trim after reset. The ring's gain is the slope of the band's curve at that vctrl, which for three points is the derivative of the parabola through them. The open-loop gain is

    G(s) = I·K·Z(s) / (N·s) · e^(−sT/2),   Z(s) = (1 + sRC1) / (s·(C1 + C2)·(1 + sR·C1C2/(C1 + C2)))

with K in Hz/V and T the reference period, so the PFD's sampling costs ωT/2 of phase, 6.8° at 9.5 MHz. The bandwidth is the crossover, where |G| = 1, and the phase margin is 180° plus the phase of G there, with the delay.

Every N from 13 to 26 is taken in every band whose curve reaches N × 250 MHz between 0.20 and 0.50 V, which at tt is about 190 lock points. An N that no band reaches stops the tool with an error, because the rows would then not cover the range. The sweep runs for the nominal die and again for each mismatch die with its own currents, and the three loop rows are the worst over the four.

| Row | Meaning |
|---|---|
| `bandwidth_min_mhz`, `bandwidth_max_mhz` | least and greatest crossover over the lock points and the dies |
| `phase_margin_min_deg` | least phase margin, with the sampling delay, over the lock points and the dies |
| `..._seed` | seed of the die of each of the three rows above, 0 for the nominal die |
| `DIE_seed`, `DIE_bandwidth_min_mhz`, `DIE_bandwidth_max_mhz`, `DIE_phase_margin_min_deg` | each die's own figures, with `nominal` for the nominal die |
| `loop_gain_spread` | greatest over least K·I/N of the nominal die, against the budget of 2.0:1 |
| `..._n`, `..._band` | N and band of each extreme above |
| `lock_points` | lock points swept |
| `bandwidth_target_mhz`, `phase_margin_target_deg`, `phase_margin_target_undelayed_deg` | the loop at N = 26 in `vco_band_for_target` |
| `vco_gain_target_ghz_per_v`, `pump_current_target_ua` | its gain and mean pump current |

The budget's own loop (6 GHz/V, 40 µA, N = 26) gives a crossover of 8.83 MHz and phase margins of 67.9° and 61.5° before and after the delay, against the 9.5 MHz, 67° and 60° of the architecture's budget.

Run of `make model CORNER=tt` on the tree of the commit that added the oscillator's lifted tuning leg, with the table that it fitted (now `params/tt.txt`):

| Row (tt, fitted table) | Value |
|---|---|
| Bandwidth | 8.18 MHz (N = 20, band 24) to 9.92 MHz (N = 15, band 58), over 181 lock points |
| Least phase margin | 64.2° (N = 15, band 58) |
| Loop gain spread | 1.23 |
| Loop at 6.5 GHz, band 16 | 9.39 MHz, 71.5° before and 64.8° after the delay, 4.24 GHz/V, 41.6 µA |

The rows at every corner come from the model bench of `signoff run`; the README of the repository gives them from the last CI run.

## Jitter estimate

With a noise table, `model_rows` adds the rms jitter at 6.5 GHz from 10 kHz to 125 MHz and each source's part. Every one of these lines is an estimate from device noise and sensitivities and says so after its value. The kit's model cards set no flicker parameters, so the flicker in the table comes from the default NOIA, NOIB and NOIC of the BSIM-CMG model, the same for every flavour and type, and `model_rows` prints two brackets of the estimate beside it (below). The table has the format of the parameter table.

    build/model/bin/model_rows params.txt noise.txt --spectra spectra.txt

| Name | Unit | Meaning |
|---|---|---|
| `carrier` | Hz | frequency of the estimate, N times the reference |
| `ring_thermal_at_1mhz`, `ring_flicker_corner` | dBc/Hz, Hz | ring's 1/f² phase noise at 1 MHz, and the offset below which its 1/f³ part is larger |
| `bias_at_1mhz`, `bias_flicker_corner` | dBc/Hz, Hz | the same for the bias leg through the header, after the header's RC |
| `pump_current_noise`, `pump_flicker_corner` | A/rtHz, Hz | the pump's white output noise current in lock, averaged over the reference cycle, and its flicker corner |
| `divider_jitter` | s | white rms jitter of the `div` edge against the `ref` edge from the divider and both of the PFD's input paths |
| `reference_floor` | dBc/Hz | the reference's floor, an assumption |

The loop is the one at the carrier, N = 26 in `vco_band_for_target`. Each source is turned into a one-sided phase density S(f) = 2·10^(L/10) rad²/Hz and passed to the output as below. The densities add, and the jitter is √∫S df / (2π·6.5 GHz).

| Source | Density at its input | To the output |
|---|---|---|
| Ring | L₁·(1 MHz/f)²·(1 + f_corner/f) | 1/(1 + G) |
| Bias | as the ring, times (1 + (1 MHz/f_p)²)/(1 + (f/f_p)²) | 1/(1 + G) |
| Pump | (2π·i_n/I)²·(1 + f_corner/f) | N·G/(1 + G) |
| Divider and PFD | (2π·f_ref·σ)²·2/f_ref, white up to half the reference | N·G/(1 + G) |
| Reference | 2·10^(floor/10) | N·G/(1 + G) |
| Filter resistor | 4kTR, at the corner's temperature | to vctrl through C2 as C1/(C1 + C2)/(1 + sR·C1C2/(C1 + C2)), then 2πK/s, inside 1/(1 + G) |

The bias part falls as 1/f⁴ above the header's pole f_p, which is taken as 1/(2π·`header_time_constant`). The table's level at 1 MHz fixes it, so any pole below 0.5 MHz moves the part above 1 MHz by less than 25 %, and the loop suppresses the part below.

| Row | Meaning |
|---|---|
| `jitter_ps` | rms jitter, estimate |
| `jitter_ring_ps`, `jitter_bias_ps`, `jitter_pump_ps`, `jitter_divider_ps`, `jitter_reference_ps`, `jitter_resistor_ps` | each source alone, estimate, with its share of the variance after the value |
| `jitter_flicker_x10_ps` | rms jitter with every flicker part ten times larger in power, estimate, gates nothing |
| `jitter_supply_share_ps` | rms jitter of a white supply noise of 100 nV/√Hz from 10 kHz to 1 GHz, over 10 kHz to 125 MHz, estimate, gates nothing |
| `jitter_with_supply_ps` | `jitter_ps` and the supply share in rss, estimate, gates nothing |

The table gives each source's white part and its flicker corner apart, because `benches/noise.sh` reads every device's 1/f generator from its own column of the `.noise` output. Ten times the flicker in power is therefore ten times each flicker corner of the ring, the bias and the pump. The divider's edges, the reference and the filter resistor are white in the table and stay as they are.

The supply noise moves the ring's frequency through `supply_pushing` k, which the fit measures at DC at the band for 6.5 GHz. The pushing is taken as flat over frequency, because nothing measures it above DC. The supply's phase noise is then S(f) = (k·v_n/f)² with v_n = 100 nV/√Hz, and the loop high-passes it as it does the ring's own noise, through 1/(1 + G). It is integrated over the row's band of 10 kHz to 125 MHz, so that it adds in rss to `jitter_ps` over the same offsets. The comment of its line gives it over the noise's whole band to 1 GHz as well, which at tt adds 1.5 %, because the noise above the loop's bandwidth falls as 1/f².

`--spectra FILE` writes the output phase noise of each source and the total in dBc/Hz at 50 offsets a decade. You draw it with

    gnuplot -e "spectra='spectra.txt'; corner='tt'; out='doc/plots/phase_noise_tt.png'" doc/plots/phase_noise.gp

In the same run at tt the estimate was 1.38 ps: ring 1.22 ps (78 % of the variance), filter resistor 0.55 ps (16 %), bias 0.26 ps, divider 0.16 ps, reference 0.13 ps and pump 0.03 ps. The ring's 1/f² part was −83.0 dBc/Hz at 1 MHz with a flicker corner of 0.75 MHz. A run of `signoff sim signoff/portile.toml model --corner tt` on the tree that added the brackets gave 1.37 ps, 1.78 ps with ten times the flicker, a supply share of 17.54 ps at the fit's pushing of 15.19 GHz/V, and 17.59 ps with the supply (`doc/notes/noise-estimate.md`).

## Logic testbench

`bash tb/logic_bench.sh`, run from the repository root, Verilates `rtl/` from `rtl/files.f`, builds it with the model under `build/tb`, and runs every case at tt. It prints each check as it runs and then `failures = N`, the number of failed checks. It exits non-zero only when the bench cannot be built or run, so that the figure is what fails a case. It prints the CPU time of each group of cases as it ends, and you can name groups after the table to run only those (for example `reference_gaps slips`). The 1164 cases take about 125 s on one core, and the whole script about 2.5 min with the build.

Every `sync_cell` settles at random. When its `d_seen` moves within 10 ps of its sampling edge, `stage1` is overwritten with the old or the new value, drawn from a fixed-seed `std::mt19937_64`. The bench learns each cell's clock (either edge of the reference or of `div`) from the edges at which its first flip-flop takes `d`. A move of `wide` caused by the logic's own `clear` at the same edge is not settled at random, because it comes a clock-to-output after the edge.

| Case | Checks |
|---|---|
| Cold start at every N from 13 to 26 | lock within 7.5 µs of power-on reset, vctrl within 0.20 to 0.50 V, the tile on the PLL, no lost-reference flag |
| Target stepped by 0.5 % from 3 % below to 3 % above band 14 | the same checks as a cold start |
| Target in codes 0, 1, 126 and 127, at `vmid` and beyond it | lock in or next to the code, vctrl within the window |
| Target beyond the fastest band | CAL_FAIL, lock never reported, the tile on the reference |
| `div` to the logic offset by −300 to +300 ps | lock held for 20 µs, no lost-reference flag |
| `div` swung 1.3 ns early and 1.3 ns late for 0.25 µs in lock at N = 13 and 26, wide window, with the reference at 50/50, 40/60 and 60/40 duty | the monitor's sample at least 1 ns from the count's step in lock before the swing, the swing measured past 1.2 ns, no lost-reference flag, locked on the PLL at the end (kept, or cleared by the lock detector and relocked) |
| Static phase error of ±30, ±100 and ±300 ps | lock only where the error is inside the window's width |
| Reference lost for 50 ns, 200 ns and 2 µs at N = 26, 1 µs at N = 13, and 2 µs at N = 26 locked at 0.20 V | `hold` within 50 ns of the stop, the tile parked low, relock at the stored N with its trim, the sticky bit, no tile period shorter than 153.8 ps |
| Reference stopped in lock at N = 13 and 26 for 1 to 11 periods, from 16 start times spread over one reference period (and two periods apart, across the lock detector's window), at 50/50, 40/60 and 60/40 duty; the reference holds its level, so the first six start times stop it high, the last six low, and the middle four high or low with the duty | before the gap lock, the tile on the PLL, REF_LOST clear and the monitor's sample at least 1 ns from the count's step; `hold` within 16 ns of the first missing edge; relock at the stored N and hand-back; REF_LOST set and cleared by a write of 1; no tile period shorter than 153.8 ps from the gap to 0.5 µs after the hand-back |
| vctrl pinned with the ring 0.5, 1, 2 and 3 % fast at N = 13 and 26, both window widths | never locked, or lock cleared within 0.52 µs (the flag rule's 128 cycles and two for the synchronizer); REF_LOST set after a locked loop is pinned 2 or 3 % fast, and clear otherwise |
| Phase error out of the window for 0.25 µs | lock kept, REF_LOST clear |
| Power-down in lock and during a loss | the tile on the reference before `pd`, or parked during the loss |
| New N during the search and during acquisition, voltage-scaling request, unused address | relock at the new N, the loop held at least 1 µs, an error and no change |
| Step from N = 26 to N = 13 from the search's lock, from a lock at 0.20 V on a faster code that leaves the ring at most 6.8 % to drift, and from a lock drifted to 0.495 V | lock and hand-back at N = 13, prints `relock_search_us`, `relock_low_us`, `relock_high_us` and their worst as `relock_us` |

The 6.5 GHz period is 153.85 ps, so the tile check uses 153.8 ps to leave the locked clock itself inside the limit of 154 ps. The clock that it guards against, a loop locked at 0.20 V and held at `vmid`, runs near 7.2 GHz (139 ps).

Results of the run at tt with `model/params/tt.txt` as copied from the sign-off run of commit 85ee17e (`signoff sim signoff/portile.toml logic` on commits f0cbe6f and 71d8338, which gave the same figures):

| Figure | Value |
|---|---|
| Failed checks | 0 |
| Lock after power-on reset, every N | 4.34 to 4.59 µs |
| Settled vctrl, N = 13 to 26 | 0.327 to 0.387 V |
| Settled vctrl, target stepped across band 14 | 0.333 to 0.380 V |
| `hold` after the reference stops, N = 26 | 12.8 ns (11.9 ns locked at 0.20 V) |
| `hold` after the reference stops, N = 13 | 12.7 ns |
| `hold` after the first missing edge of a gap, N = 13 and 26, every duty | 10.5 to 13.9 ns |
| Monitor's sample from the count's step in lock, 50/50 and 40/60 or 60/40 | 1.99 ns, 1.59 ns |
| Shortest tile period through the 1056 gaps and their relocks | 153.82 ps |
| Shortest tile period through a loss and relock, N = 26 | 153.8 ps |
| Relock from N = 26 to N = 13: search's lock, 0.20 V, 0.495 V | 2.336, 2.464, 2.336 µs |

A stopped reference holds the level it had. The loss cases stop it 0.5 ns after a rising edge, so it stops high and the first missing edge is its fall, 1.5 ns after the stop. In lock the monitor trips at the first `div` cycle without a reference edge (`doc/notes/ref-monitor-gap-in-lock.md`), and before lock after nine. An earlier reference monitor raised `lost` one `div` cycle later than its rule of more than eight quiet cycles, and `hold` then came 50.4 ns after the stop at N = 13, where the ring slows as the pump drives vctrl towards ground. `doc/notes/ref-monitor-quiet-count.md` records it.

The planted fault `tests/faults/ref_monitor_toggle.patch` makes the monitor sample a toggle of the reference. With it applied to a copy of commit b81c014, the monitor reported a lost reference during the search, no cold start from N = 13 to 26 locked, and the bench printed `failures = 7017` (1147 of 1164 cases failed, every gap among them) in 141 CPU-s.

## Limits of the model

The model takes every figure from the block runs of `benches/fit.sh` at its corner. Only the ring moves with the supply and the temperature; the pump, `vmid`, the PFD and the divider keep the table's values. The zero-charge phase, the reset delay and the release charge are measured at trim 01, and the model keeps them at every trim. The pump's charge beyond its current pulses is added at the end of each pair of pulses, which gives the static offset but not the ripple. The band curves between the measured codes come from a fit in which the band bank's capacitors add, and the ring's gain over a band comes from seven points from 0.20 to 0.50 V.

## Comparison with the transistor loop

The loop bench runs `model_compare` on a table of the one band that its transistor run uses (the band's frequencies at 0.30, 0.35 and 0.40 V from its own search, and the pump and divider decks of `benches/fit.sh`, with the corner's filter and supply), steps the model by the transistor run's first phase error, and prints `model_error_pct`: the rms difference of the two phase errors at each reference edge over the rms of the transistor one. At every corner the transistor run is the settling run of the two-run form. `Parameters::read_band` reads such a table and leaves the hold, the lock window and the other bands idle.

## Review cases

`bash tb/model_cases.sh PARAMS` runs the design review's cases in the model at one corner, with the control logic in the loop. It Verilates `rtl/`, builds it with the model and runs every case with the corner's parameter table. It prints each run and its checks as it goes, then `relock_back_us`, the relock times `relock_search_us`, `relock_low_us` and `relock_high_us` with their worst as `relock_us`, one `case_NAME = 1` or `0` line per review case with its figures in parentheses, and `cases_failed = N` last. It exits non-zero only when the bench cannot be built or run, or the table does not read, so that a miss is a figure. It builds in `$SIGNOFF_DIR/model_cases` when that is set, because the corners can run at once, and in `build/model_cases` otherwise. The whole script takes about 40 s on one core, 15 s of it for the build.

You can run it at tt with

    bash tb/model_cases.sh model/params/tt.txt

The logic bench and this bench share their harness (`tb/harness.hpp`), the slipping cases (`tb/slip_cases.hpp`) and the build (`tb/build_bench.sh`).

### What the model adds for the cases

| Effect | What the model does | Table entries |
|---|---|---|
| Header settling | From power-up, every band's frequency is multiplied by 1 − e^(−t/τ). The ring starts from zero, a bound on the real start, where the header's gate begins at the supply with the header off. The bench switches this on for a run (`settle_header_from`), and the logic bench leaves it off. | `header_time_constant` |
| Supply | Every band's frequency is multiplied by 1 + k·ΔV, where k is the pushing over 6.5 GHz and ΔV follows a piecewise-linear profile of steps and ramps. | `supply_pushing` |
| Temperature | The same with the drift per kelvin and a temperature profile. | `temperature_drift`, `temperature` |
| Pump | Up and down currents follow vctrl at the logic's trim, linear between 0.20, 0.35 and 0.50 V and held beyond. As an option, both are scaled so that (up − down)/mean at 0.35 V and trim 01 is the worst mismatch die's. | `pump_*_current_trim_*_at_*`, `pump_mismatch_worst` |
| Release of `hold` | For ten reference cycles after `hold` falls, the pump adds the measured net charge per cycle as a steady current. | `hold_release_charge` |

Only the ring moves with the supply and the temperature. The pump, `vmid`, the PFD and the divider keep the table's values.

### Cases

Every run of this bench, except the slipping cases, starts from power-up with the header settling. Disturbances come 1 µs after the tile is handed to the PLL. A run that loses lock is followed until it is locked again with the tile on the PLL, for up to 7.5 µs.

| Case | Runs | Pass |
|---|---|---|
| `relock` (U5) | N = 26 to 13 with the band search from the search's own lock and back, from a lock at 0.20 V on a code that the bench writes faster than the search's so that the ring drifts at most 6.8 % (`doc/notes/relock-floor-ff-cold.md`), and from a lock drifted to 0.495 V (`doc/notes/relock-window-top.md`) | Lock and hand-back at each N, the ring at N times the reference, no tile period shorter than 153.8 ps |
| `cold_start_header` (S3) | Cold start at every N from 13 to 26, and with the worst pump seed at 13 and 26. Each band is compared with a cold start with a settled header. | Lock within 7.5 µs, the tile on the PLL, vctrl within 0.20 to 0.50 V 1 µs later, no tile period shorter than 153.8 ps |
| `slipping` (S2) | The logic bench's 32 pinned loops, at the corner's table | Never locked, or lock cleared within 0.52 µs, and REF_LOST set only after a locked loop is pinned 2 or 3 % fast |
| `flag_excursion` (T13) | The logic bench's phase error out of the window for 0.25 µs | Lock kept, REF_LOST clear |
| `temperature_ramp_10us`, `temperature_ramp_100us` (R4) | N = 26, 100 K towards the far end of −40 to 125 °C. Once in the searched band, and once in the target's band with the ring 3.2 % off its centre (the largest search residual) in the direction that the drift worsens. | Stays locked on the PLL, or clears lock and relocks with the tile on the reference |
| `supply_step_10ns`, `supply_step_100ns` (T12, T13) | Steps of +35 and −35 mV at N = 26 and 13, each where it stays within 0.665 to 0.735 V | As above, and no tile period shorter than 153.8 ps |
| `supply_ramp` (T12) | N = 26, 1 mV/µs from the corner's supply to 0.665 V, to 0.735 V and back | As above |
| `supply_step_after_request` (T12) | N = 26, a voltage-scaling request, then a 35 mV step with a 10 ns edge while the loop is held | Relock, vctrl within the window, no tile period shorter than 153.8 ps |

The supply cases judge the tile period against 153.8 ps, as the logic testbench does. The temperature cases print the shortest tile period as a figure and do not judge it, because a loop that tracks a drift moves its period by a few hundredths of a picosecond.

Results of the last run at tt, with a table written by `fit_corner` (pushing 13.57 GHz/V, drift −2.69 MHz/K, header 507 ns, worst pump seed 7.39 %):

| Figure | Value |
|---|---|
| `relock_us`, `relock_back_us` | 2.336 µs, 2.464 µs |
| Cold start with the header settling | pass, lock 4.34 to 4.59 µs, vctrl 0.337 to 0.377 V, 9 of 14 bands one code from the settled header's |
| Slipping loops, flag excursion | pass, 0 of 32 missed, lock kept |
| Temperature ramp over 10 µs and 100 µs | pass, rode through, vctrl up to 0.446 V off centre |
| Supply steps with 10 ns edges | miss, rode through, shortest tile period 144.35 ps (+35 mV) and 151.04 ps (−35 mV) at N = 26 |
| Supply steps with 100 ns edges | miss, +35 mV cleared lock after 0.15 µs and relocked, shortest tile period 150.21 ps at N = 26 (151.04 ps at −35 mV) |
| Slow supply ramp | pass, rode through with vctrl from 0.277 to 0.475 V |
| Step after a voltage-scaling request | pass, relock 2.86 µs after the request |
| `cases_failed` | 2 |

The relock case did not exist in that run. In one run of the `model` bench at tt on the tree that adds it, with a hold time constant of 191 ns from the fit, the relock from N = 26 to 13 took 2.336 µs from the search's lock, 2.464 µs from 0.20 V and 2.336 µs from 0.495 V (`relock_us` 2.464 µs), and `relock_back_us` was 2.592 µs.

The two misses show why the architecture asks for a request. A 35 mV step moves the ring by about 6.8 % within its edge, faster than any lock rule can react, and after a down step the loop must win back the phase it lost, so the tile sees fast periods either way. The logic cannot mend this. Supply moves larger than about ±13 mV must come as a voltage-scaling request, which `supply_step_after_request` shows to be safe, and the datasheet must say so. `doc/notes/cases-supply-step.md` records the misses.
