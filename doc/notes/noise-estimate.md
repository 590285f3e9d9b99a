# Noise estimate at tt

ngspice has no periodic noise analysis, and its devices are silent in a transient. The noise sources of the jitter estimate are therefore computed from two kinds of simulation: transients that measure how far a small disturbance moves the edges, and `.noise` analyses of the circuit frozen at the bias points of the cycle. `benches/noise.sh` does both at tt in the band that holds 6.5 GHz and writes the noise table that the loop model reads. Every figure in it is an estimate from device noise and sensitivities, and its line says how it was made. The kit's model cards leave their noise sections empty, so every device's flicker comes from the default NOIA, NOIB and NOIC of the BSIM-CMG model (6.25e39, 3.125e24 and 8.75e7), the same for every flavour and type. The table's header and the bench's log say so, and the loop model prints two brackets of the estimate beside it (Brackets of the estimate, below).

`benches/loop.sh model` calls `noise_corner PARAMS NOISE` at tt after the fit. It reads `vco_band_for_target` and that band's curve from the parameter table, solves the curve for the lock `vctrl`, and works in the folder `noise/` of the bench's run folder with two ngspice jobs at a time.

## Ring

The ring runs on the oscillator deck of the loop bench, with the prescaler, the clock switch, the tile load and the bias in place. A short run of 3.2 ns gives the ring's period. Two runs of about 13.5 ns follow, one with 21 charge kicks and one without, at 200 steps of the measured period. Each kick is a triangular current pulse of 4 ps, 1 fC into one ring node (`p2`), or 10 fC into the ring's upper or lower rail (`top`, `bot`). The kicks are 3 5/14 measured periods apart, so that the 14 kicks into `p2` fall on the fourteenths of the cycle. The shift of the rising edges of `p2` against `n2`, read where it has settled before the next kick, over the kick's charge gives the impulse sensitivity function (ISF) in seconds per coulomb. Both runs carry the same sources, with zero amplitude in the quiet run, so that they share their breakpoints. They agree exactly up to the first kick.

The quiet run is then frozen at 32 phases of one cycle. Each frozen deck holds the ring's and the prescaler's nodes at their voltages of that instant with ideal sources, and `.noise` at 1 MHz gives the noise current into `p2`, `top` and `bot`, split by device into its thermal and its flicker part. KLU is left out of these decks, because it breaks `.noise`.

The white part is the ISF squared times each device's thermal noise, averaged over the cycle, for the four devices that drive `p2`. It is counted six times, because every ring node is alike. The header's and the footer's devices enter through the mean ISF of the rails. The flicker part is the square of the cycle's mean of the ISF times the root of each device's flicker noise, which is the share of a slow noise current that moves the frequency. The corner is the offset at which the two parts are equal.

## Other sources

| Source | How it is estimated |
|---|---|
| Bias | `.noise` at the header's gate with the bias block, the header's diode and its RC in place, times the header's gain. A last kick of 1 fC into the gate gives the gain from the slope of the edge shift that follows it. |
| Pump | `.noise` at `vctrl` with both switches off, and the current with both on (below), weighted by the PFD's reset delay over the reference period |
| Divider and PFD | For each of ten stages from the ring's buffer to `dn`, the noise current of the switching node, frozen where the edge crosses mid-swing, integrated while the node moves half its swing, over the node's charging current. The stages' variances add. |
| Reference | An assumed floor of −150 dBc/Hz for a 250 MHz crystal-derived reference after its distribution |

A DC point with both pump switches on leaves the dummy node floating and the replica amplifier at a rail. With both on, the pump passes to `vctrl` the difference of its source and sink, which flows into the dummy node while both are off and the amplifier's loop is closed. That current is the dummy node's noise voltage with the loop closed, over the node's own impedance with `vbp` held, which is 32 kΩ at 1 MHz. The loop's gain corrects the noise of the sources, the sink and the bias at 1 MHz, and the amplifier's own noise remains.

## Figures at tt

The figures below come from one run of `noise_corner` outside `signoff`, with the functions of `benches/fit.sh` as `benches/loop.sh` sources them, the tt header and cells of a `signoff sim` loop run, and `model/params/tt.txt` with band 14 as `vco_band_for_target`. The run took 123 s of wall-clock time with two jobs, beside other work on the machine. The header's gate started at its DC point of 0.216 V, not at the fit's preset, so the ring ran at 6.475 GHz at 0.3545 V.

| Name | Value |
|---|---|
| `ring_thermal_at_1mhz` | −82.49 dBc/Hz |
| `ring_flicker_corner` | 0.784 MHz |
| `bias_at_1mhz` | −86.94 dBc/Hz |
| `bias_flicker_corner` | 0.046 MHz |
| `pump_current_noise` | 0.069 pA/√Hz |
| `pump_flicker_corner` | 0.164 MHz |
| `divider_jitter` | 396 fs |
| `reference_floor` | −150 dBc/Hz (assumed) |

The ring's white part comes mostly from the stage's main NMOS (57 %) and its NMOS keeper (16 %), then the footer's fixed leg (9 %). Its flicker part comes mostly from the footer's fixed leg (75 %), then the main NMOS (15 %) and the slvt tuning leg (6 %). A charge into the lower rail delays the edges by 525 fs/fC at every phase, more than half the largest ISF of a ring node (945 fs/fC at 0.41 of the cycle), so the footer's noise reaches the ring almost unfiltered. A charge into the upper rail moves them by only −39 fs/fC.

The bias part is set by the thermal noise of the header filter's 1.06 MΩ resistor, and the header's gain is −1.53 GHz/V. With both switches on the pump passes 0.67 pA/√Hz, for 1.23 % of the cycle. Holding `vbp` at its DC value with both on, and adding the amplifier's noise on `vbp` as if it were independent, gave 19 pA/√Hz with both on and 2.47 pA/√Hz over the cycle in a development run, because that form loses the loop's correction. In the divider, the PFD's `dy` node (266 fs), the ring's buffer to the prescaler (154 fs) and the flip-flop's slave node (125 fs) are the largest of the ten stages.

## Checks of the method

Each row is a whole run of `noise_corner` with one change.

| Variation | `ring_thermal_at_1mhz` | `ring_flicker_corner` | Header's gain |
|---|---|---|---|
| As run: 20 kicks into `p2`, 32 phases, step 1 ps | −82.49 dBc/Hz | 0.784 MHz | −1.527 GHz/V |
| 40 kicks into `p2` on fortieths, 64 phases | −82.44 dBc/Hz | 0.777 MHz | −1.538 GHz/V |
| Step 0.5 ps | −82.49 dBc/Hz | 0.785 MHz | −1.505 GHz/V |
| Kicks of half the charge | −82.48 dBc/Hz | 0.780 MHz | −1.463 GHz/V |

The rows above were run before the ring's step was set to 200 a cycle. In the model bench at tt (`signoff sim signoff/portile.toml model --corner tt`), 27 kicks at 1 ps on commit 6e65e38 gave −82.94 dBc/Hz, 0.740 MHz and −2.016 GHz/V, and 21 kicks at 0.774 ps on commit 8ca49e7 gave −83.00 dBc/Hz, 0.754 MHz and −2.009 GHz/V.

Two earlier forms of the kicks failed. Kicks 3.618 periods of the target apart, meant to spread by the golden ratio, fell in five clusters when the ring ran 0.4 % slow, because the phase step of 0.604 is near 3/5. Linear interpolation across the gaps missed the ISF's peak and gave −83.12 dBc/Hz, and a run of 40 such kicks still gave −82.75 dBc/Hz. The short run that measures the period now sets the spacing. The phases were also first read from the quiet run's edges, which the kicked run's edges lag by up to 0.05 of a cycle after the first kicks. A kick just after an edge was then read as one just before it, and both it and the kick before it took wrong shifts. The kicked run's own edges now give the phases and the windows.

## Against the budget

The architecture asks for −80 dBc/Hz or lower at 1 MHz from 6.5 GHz, and 2.0 ps of the 2.3 ps rss at a 6 MHz bandwidth. With its flicker part, the ring's estimate is −79.98 dBc/Hz at 1 MHz. That misses the limit by 0.02 dB, which is inside the method's spread of about 0.05 dB, so the ring sits on the limit with no margin. Through a first-order high-pass at 6 MHz from 10 kHz to 125 MHz it integrates to 1.63 ps, of which 1.31 ps is the white part, so the jitter share is met with about 0.4 ps to spare. The rows of the loop model give the jitter through the loop's own transfer functions.

The footer's fixed leg, 32 fins of one 20 nm gate, carries three quarters of the flicker part and sets the margin at 1 MHz. A stack of two gates of 64 fins each, which has four times the gate area, was tried on a copy of the tree in one run of `noise_corner`. It cut the leg's flicker to a fifth and the corner to 0.345 MHz, with the white part at −82.86 dBc/Hz, so the ring reached −81.57 dBc/Hz at 1 MHz. The copy's ring ran at 6.70 GHz in band 14, 3.5 % faster, so the band and `vctrl` for 6.5 GHz and the tuning range must be checked again before such a change. Raising the ring's current, which the white part of the main NMOS sets, is the other way to gain margin, at the cost of power.

## Brackets of the estimate

The flicker defaults are fitted to no process, and the ring has no regulator yet, so `model_rows` prints the jitter under two changed conditions beside `jitter_ps`. Neither figure has a row, and neither gates anything.

### Ten times the flicker

The table gives the white part and the flicker corner of the ring, the bias and the pump apart. ngspice writes each device's 1/f generator in its own column of the `.noise` output (`onoise_DEVICE_1overf`), and the bench takes the flicker from those columns and the white part as the rest of the device's density. Ten times the flicker in power is therefore ten times each of the three flicker corners, with the white parts as they are. The divider's stages use their white part alone, as in the estimate, and the reference and the filter resistor are white.

The separation was checked on one source, a single `nmos_rvt` of 32 fins and one gate as in the footer's fixed leg, at 0.7 V on its gate and 0.15 V on its drain, with the tt card at 25 °C. `.noise` of its drain current ran at 1 MHz and 10 MHz, once with the kit's card and once with a copy of the card that adds NOIA, NOIB and NOIC ten times the defaults to `nmos_rvt`. Each density is the device's total and its `_1overf` column, squared.

| Card | Offset | Total (A²/Hz) | Flicker column (A²/Hz) | Total less flicker (A²/Hz) |
|---|---|---|---|---|
| Kit | 1 MHz | 5.239e-22 | 4.362e-22 | 8.766e-23 |
| Kit | 10 MHz | 1.313e-22 | 4.362e-23 | 8.766e-23 |
| NOIA, NOIB, NOIC × 10 | 1 MHz | 4.450e-21 | 4.362e-21 | 8.766e-23 |
| NOIA, NOIB, NOIC × 10 | 10 MHz | 5.239e-22 | 4.362e-22 | 8.766e-23 |

The flicker column falls exactly as 1/f and grows exactly tenfold with the parameters, while the rest does not move with either, so the column is the whole flicker and the rest is white. This device's own corner is 4.98 MHz with the defaults.

### Supply noise

The supply noise is white at 100 nV/√Hz from 10 kHz to 1 GHz. It moves the ring's frequency through the pushing k of the fit's table (`supply_pushing`, at the band and `vctrl` for 6.5 GHz), which is measured at DC alone, from the supply 17.5 mV either side of the corner. It is taken as flat over frequency, because nothing measures it above DC. The ring's phase noise from the supply is then S(f) = (k·v_n/f)², and the loop high-passes it as the ring's own noise, through 1/(1 + G) at N = 26 in the band for 6.5 GHz. Note that above the header filter's pole near 0.32 MHz the header's gate follows the supply through the filter's capacitor rather than through the bias leg, so the pushing there may differ from its DC value in either direction. Only the ring's pushing is counted, and the bias, the pump and the divider are taken as quiet to their supply.

The share is integrated over the row's band of 10 kHz to 125 MHz, so that it adds in rss to `jitter_ps` over the same offsets and the same loop model. The comment on the figure's line in the bench's log also gives it over the noise's whole band to 1 GHz. Above the loop's bandwidth the density falls as 1/f², so the part above 125 MHz is small.

### Brackets at tt

These come from `signoff sim signoff/portile.toml model --corner tt` on this tree, in `build/signoff/portile.sim.model/spec/model/tt`. The ring ran at 6.450 GHz in band 16 at 0.3598 V, the loop at 6.5 GHz had a bandwidth of 9.50 MHz and 64.6° of margin, and the fit's pushing was 15.19 GHz/V.

| Figure | Value |
|---|---|
| `ring_thermal_at_1mhz`, `ring_flicker_corner` | −83.05 dBc/Hz, 0.747 MHz |
| `bias_at_1mhz`, `bias_flicker_corner` | −83.68 dBc/Hz, 0.046 MHz |
| `pump_current_noise`, `pump_flicker_corner` | 0.065 pA/√Hz, 0.165 MHz |
| `divider_jitter` | 459 fs |
| `jitter_ps` | 1.37 ps (ring 1.21 ps, resistor 0.54 ps, bias 0.26 ps, divider 0.18 ps, reference 0.13 ps, pump 0.03 ps) |
| `jitter_flicker_x10_ps` | 1.78 ps, of which the ring alone 1.66 ps |
| `jitter_supply_share_ps` | 17.54 ps over 10 kHz to 125 MHz, 17.8 ps to 1 GHz |
| `jitter_with_supply_ps` | 17.59 ps |

Ten times the flicker keeps the estimate inside the specification's 4 ps and its stretch of 3 ps. The ring's part grows only from 1.21 to 1.66 ps, because the loop's 1/(1 + G) falls as f² below its bandwidth and leaves little of the 1/f³ part. Through the first-order high-pass at 6 MHz of Against the budget, the same table's ring part would grow from 1.51 to 3.06 ps. The supply's share does not fit the architecture's budget of 1.0 ps for this supply noise, which assumes a regulator that holds the pushing to 0.1 of f per volt (`ring-supply-noise.md`).
