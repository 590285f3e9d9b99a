# Pump: headroom and match at every trim, over 32 dies

## Design

The up source NP3 and the sink legs now keep their headroom at the window's ends at every trim, and the replica amplifier keeps `vdum` at `vctrl` over the whole window.

| Device | Before | After | Operating point at ss (0.665 V, 125 °C) |
|---|---|---|---|
| NP4, NP5 | 6 fins lvt | 32 fins lvt | 24 mV across NP4 at 52 µA (trim 11, 0.50 V) |
| NN8, NN9 | 6 fins lvt | 20 fins lvt | 25 mV across NN8 at 50 µA (trim 11, 0.20 V) |
| NP3 | 16 fins lvt | 32 fins lvt by 2 gates | 0.14 V across it at trim 11 and 0.50 V |
| NP8, NP9 (PMOS pair) | 8 by 4, lvt | 16 by 4, rvt | 0.19 V across NP8 at 0.20 V |
| NN12, NN13 (NMOS pair) | 8 by 4, lvt | 32 by 4, rvt | 0.13 V across NN12 at 0.50 V |
| NN10, NN11 (PMOS pair's load) | 8 by 8, rvt | 8 by 8, lvt | |
| NP10, NP11 (NMOS pair's load) | 8 by 8, rvt | 16 by 16, lvt | |
| NN14 (NMOS tail) | 3 by 3 | 8 by 8 | 5 µA |
| NP1, NP2 (reference mirror) | 72 and 80 by 24 | 96 and 403 by 24 | 8.5 and 35.1 µA |
| NN1 and the sink's unit | 6 by 3 | 128 by 16 and 16 by 8 | 10 µA a unit |

Sizes are fins by gates in series. The sink and NN14 take the sizes of attempt 21 of the fit's redesign (see the note on the fit's pump mismatch), which this tree did not hold. At ss the reference mirror and sink of this tree spread the down current by 18 to 29 % (3σ over 32 dies), and by up to 43 % at ff. Attempt 21's reference mirror of 3456 and 14500 fins by 4 gates was tried first. It met every row of the pump bench, but in the model bench at ff all four lock window decks found no operating point (gmin and source stepping failed, then "Transient op failed, timestep too small"), as that note found for its pump decks. With 96 and 403 fins by 24 gates the same four decks converge, and the spread is no larger (8.2 % against 9.9 % at ff, worst trim).

With the old amplifier at 0.50 V and ss, the NMOS pair's drains stood 14 mV above its tail, because its rvt diode loads took 0.35 V from the supply, and `vdum` settled 44 mV above `vctrl` at trim 00. Rvt pairs sit lower on their tails and lvt loads take less from the rail, so each pair keeps 0.13 V or more at its own end of the window. Both pairs still overlap in the middle of the window at every corner, and `vbp` stays within 0.31 to 0.42 V over every trim, level, corner and die.

## Slope of the up source

With the old switches, at ss, trim 11 and 0.50 V, the up current of the nominal die moves by −0.47 % per mV of `vctrl` with `vbp` held, and the amplifier is out of range there. With the new sizes it moves by −0.29 % per mV, and an amplifier offset of 1 mV moves the match by 0.23 % (0.10 % at 0.20 V and 0.05 % at 0.35 V). The down current moves by 0.11 % per mV at 0.20 V (0.23 % before). These come from a deck of the nominal die at ss that holds, beside the idle and steered copies of the trim-11 pump, a steered copy 1 mV above the idle copy's `vctrl` and an idle copy 1 mV above its steered copy's.

## Match and spread over 32 dies

`benches/pump_dies.sh` writes each die of the bias, PFD and pump with its offsets as numbers (`benches/dies.sh`) and runs, for each die and trim, an idle pump (up and dn low) and a steered twin (up and dn high) whose `vbp` and `vdum` are driven from the idle copy's, as `Ccomp` and the node's capacitance hold them over a pulse. One bias feeds the copies of its die through ideal followers of `ib_pump` and `ib_amp`. A DC sweep of `vctrl` in 0.05 V steps gives the three levels, and the twin's currents are read from NP4 and NN8. Each die starts from the nominal die's nodes, so that it takes a few iterations. Steps of 0.15 V fell back on gmin stepping at each level, and decks of four dies took 2.5 s a die against 0.9 s for one die alone, because of the matrix's ordering.

The table gives the worst over trims and levels of |nominal match| + 3σ and of the down current's 3σ over the nominal die's, from `pump_dies.sh --seeds 0-32` at each corner on the circuit before and after (dies 1 to 32).

| Corner | Worst match before (%) | Worst match after (%) | Worst down spread before (%) | Worst down spread after (%) |
|---|---|---|---|---|
| tt | 8.45 (trim 11, 0.50 V) | 1.44 (trim 11, 0.20 V) | 37.0 | 7.2 (trim 10) |
| ss | 32.56 (trim 11, 0.50 V) | 4.08 (trim 11, 0.50 V) | 29.3 | 6.1 (trim 10) |
| ff | 4.34 (trim 11, 0.50 V) | 1.06 (trim 00, 0.20 V) | 43.4 | 8.2 (trim 10) |

A die is drawn in the netlist's device order, so every change of the circuit draws its 32 dies anew, and figures of two circuits compare spreads, not dies.

## Check against a transient

The nominal die at ss was run as a transient with the bias and pump, with up and dn both raised for 300 ps by ideal sources and `vbp` free, and the currents read from NP4 and NN8 over the pulse's last 150 ps.

| Point | Operating points: up, down (µA), match | Transient: up, down (µA), match |
|---|---|---|
| trim 11, 0.50 V | 52.27, 52.77, −0.95 % | 52.22, 52.83, −1.16 % |
| trim 01, 0.35 V | 35.13, 35.12, +0.02 % | 35.06, 35.18, −0.33 % |

On the pump of this tree the same operating points give −16.02 % at trim 11 and 0.50 V, and the review's transient gave −15.9 %. The fit's method of one-sided pulses (the charge of pulses of 100 and 200 ps) gave +1.90 % and +1.42 % at the same points with the first reference mirror. In a one-sided pulse `vdum` loses its current and moves, so the amplifier slews `vbp` during the pulse. In lock both sides switch together and `vdum` holds, which the twin reproduces.

## Charge sharing and delay

With up and dn raised together for 200 ps by ideal 10 ps edges at ss, trim 01 and 0.35 V, the charge of the two edges into `vctrl` fell from 0.053 fC to 0.027 fC. The up current now turns on 0.3 ps after the down current (0.6 ps before it before) and turns off 3.6 ps after it (1.3 ps before), because the steering gates' pass gates now drive the wider NP4 and NP5. The pump bench's zero-charge phase below carries both effects.

## Static phase offset

The pump bench runs the nominal die and the die of largest match at trim 01 and 0.35 V, as the verification plan chooses it. With the first reference mirror the nominal die's untrimmed static offset at ss moved from +2.99 to −3.36 ps, and the chosen die (die 1, match 0.35 %) gave −11.16 ps against the transistor loop's ±10 ps. The match of that die is small, so most of its offset comes from the PFD's and the steering switches' edges, not from the static currents. Three attempts on the switches' widths, each run on the same dies at ss, moved the nominal die further from zero:

| Attempt | Change | Nominal (ps) | Die 1 (ps) | Die 2 (ps) | Die 3 (ps) |
|---|---|---|---|---|---|
| before | pump of this tree, worst of seeds 1 to 8 | +2.99 | | | −12.63 (seed 2 of the old draws) |
| 1 | sizes above with the first reference mirror | −3.36 | −11.16 | +9.28 | −13.36 |
| 2 | as 1, NN8 and NN9 at 26 fins | −4.59 | −12.57 | +8.26 | −13.94 |
| 3 | as 1, NP4 and NP5 at 40 fins | −3.74 | −11.41 | | −14.65 |

With the committed reference mirror the dies are drawn anew. The bench chooses die 25 (match 0.40 % at ss), which gives −9.91 ps at ss, −0.81 ps at tt and +1.78 ps at ff, so the row `pump_static_offset` is met at every corner. Dies that the match does not pick still lie outside the rule at ss: a deck of the same zero-charge pairs on the committed pump gives −4.01 ps for the nominal die and −10.25, +7.38, −11.49 and −8.45 ps for dies 1 to 4. The choice by the largest match therefore does not find the die of largest static offset, whose spread the PFD and the switches' edges set.

The bench now runs its transients on the die of the largest zero-charge phase of the 32, which `benches/pump_phases.sh` estimates for every die and pairs for the largest (the note on the zero-charge phase of every die). On commit cd1e4b2 that is die 2 at tt and ff (8.94 and 8.10 ps in the bench's deck) and die 16 at ss, which gives −15.34 ps in the bench's deck and −11.75 ps in the fit's pump deck. The row is missed at ss and stands open with these figures. The two decks part by 3.6 ps on that die, because the bench holds the filter at the locked loop's conditions and the fit forces `vctrl` through 1 Ω. The PFD's pairs, which set most of the spread, were not resized.

## Pump bench rows

`signoff sim signoff/portile.toml pump --corner CORNER` on commit e640fe3 gives, for the worst trim and level of each row:

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| `pump_match_*` (worst) | 1.44 % (trim 11, 0.20 V) | 4.08 % (trim 11, 0.50 V) | 1.06 % (trim 00, 0.20 V) | 5 % |
| `pump_down_spread_*` (worst) | 7.22 % (trim 10) | 6.09 % (trim 10) | 8.18 % (trim 10) | 10 % |
| `pump_static_offset` | 1.61 ps | 9.91 ps | 3.16 ps | 10 ps |
| `reference_spur` | −70.89 dBc | −81.21 dBc | −61.51 dBc | −35 dBc |

Every row is met at every corner.

## Loop model

The model bench reads the pump at trim 01 through the fit's own decks. `fit_cores=2 signoff sim signoff/portile.toml model --corner ff` on commit e640fe3 found every operating point, the lock window decks included, and gives bandwidth_low 8.549 MHz, bandwidth_high 10.95 MHz, phase_margin 63.62° and relock 2.336 µs, all met (7.91 MHz, 12.35 MHz and 2.336 µs in the README's run). At ss (`fit_cores=3`, same commit) it gives bandwidth_low 7.679 MHz, bandwidth_high 9.636 MHz, phase_margin 62.28° and relock 2.592 µs, all met (7.46 MHz and 2.592 µs in the README's run). The jitter rows are taken at tt alone. With the planted fault of the pump (its sink reference at half its fins, `git apply tests/faults/pump_unit_leg.patch`, reverted after the run) the bench at tt gives bandwidth_high_typical 19.14 MHz against 15, so the fault is still caught. The bench was not run at tt without the fault.

## Runs

The figures come from branch `pump4`: `bash benches/pump_dies.sh --seeds 0-32 --out FILE` with the corner's header and the sign-off netlist, with spice/pump.sp replaced by each variant (before: commit 44025eb; after: commit e640fe3), and `signoff sim signoff/portile.toml pump --corner ss`, then tt and ff, on commit e640fe3. The slope, transient, edge and static offset decks were written by hand from the same cells and are not part of a bench. The lock window decks were rerun by hand from the model bench's ff run.
