# Fit: the pump's currents part with mismatch

## What failed

The fit's mismatch run gives each transistor of the pump a threshold offset with a sigma of vt_sigma over the root of its fins (30 mV at one fin) and measures the up and down currents at 0.35 V over seeds 1 to 8. The worst (up - down) / mean is +7.4 % at tt and +13.2 % at ss, both at seed 3, against the 5 % to which the currents must match over the window. The down current itself spread from 31.6 to 85.9 µA at tt with trim 01 (Review of the corners, U2), against ±10 % (3σ) of its trim value with the bias's own spread.

## Cause

At ss with seed 3, `vdum` settled 49 mV above vctrl, against less than 1 mV without mismatch. The replica amplifier makes the up current equal to the down current at `vdum`, not at vctrl, and its input pairs of two fins (about 21 mV sigma a device) let `vdum` stand off vctrl by tens of millivolts. The output conductance of the source and the sink then turns that offset into a current difference.

The down current is set by two mirrors in moderate inversion, the reference mirror NP1 and NP2 (7 and 8 fins, gm/I near 19 /V at tt) and the sink mirror from NN1 to the legs (2 fins a unit, gm/I near 13 /V). Their threshold offsets of 15 and 25 mV (σ of the difference) each move the current by a third.

## Fix

The amplifier's input pairs are 8 fins by 4 gates, its loads 8 fins by 8 gates and its tails 4 gates long, which keeps the seeds' (up − down)/mean within 3.2 % at tt. The reference mirror is 72 and 80 fins by 24 gates. The sink's unit is 6 fins by 3 gates, because longer stacks broke the match of the nominal pump over the window (see the note on long sink stacks), and the sink mirror now sets most of the remaining spread.

Fit pump deck at 0.35 V, trim 01, mismatch on the pump alone, eight seeds, σ from their standard deviation:

| Pump | Corner | Down current over seeds (µA) | Down current against nominal, σ and 3σ (%) | (up − down)/mean, mean, σ and 3σ (%) |
|---|---|---|---|---|
| before | tt | 31.6 to 85.9 | | worst +7.4 |
| before | ss | 27.9 to 62.1 | | worst +13.2 |
| sink 6 × 3, mirror 60 and 66 by 20, earlier bias | tt | 35.2 to 44.0 | 8.95, 26.8 | −1.24, 0.75, 2.24 |
| sink 24 × 12 with 50 fF on `vdum`, earlier bias | tt | 40.0 to 44.1 | 3.11, 9.32 | +0.76, 0.58, 1.74 |
| as drawn (sink 6 × 3, mirror 72 and 80 by 24) | tt | 38.8 to 48.1 | 7.47, 22.4 | −1.36, 1.41, 4.24 |

The nominal down current of the pump as drawn is 41.13 µA (pump bench at tt), and its seeds lie 7.3 % above it on average. The row with 50 fF on `vdum` shows what a sink of 288 fin-gates a unit gives, which the window's match did not allow. Only tt was run over seeds on the pump as drawn, and no run drew the bias and the pump together in the fit's deck.

## Status

Open. The pump alone spreads the down current by 22 % (3σ) at tt, against ±10 % with the bias's spread, and the up and down currents match within 4.2 % (3σ) about a mean of −1.4 %. A sink that keeps long stacks needs `vdum` held by a driven node.

## In the sign-off run of commit 6f3f7a3

The fit draws every device of the bias, PFD and pump over seeds 1 to 8. At 0.35 V with trim 01 the down current spreads as below, and the up and down currents match as given at each end of the window and the centre.

| Corner | Nominal down current (µA) | Seeds (µA) | 3σ of the down current over nominal (%) | 3σ of (up − down)/mean at 0.20, 0.35 and 0.50 V (%) |
|---|---|---|---|---|
| tt | 43.22 | 37.75 to 48.41 | 33.7 | 4.6, 2.9, 4.9 |
| ss | 36.03 | 32.21 to 39.42 | 27.5 | 5.5, 4.5, 10.1 |
| ff | 53.49 | 45.90 to 61.05 | 38.6 | 4.3, 2.7, 2.5 |

With the bias drawn too, the spread is larger than the pump alone gave at tt (22.4 %), and the seeds of lowest and highest current (5 and 6 at every corner) set the loop's bandwidth rows.

The pump bench of the same run, which draws the same devices over its own eight seeds, gives an untrimmed static offset of 3.10, 3.01 and 3.62 ps for the nominal die and 9.52, 12.65 and 8.11 ps for its worst seed at tt, ss and ff, so the worst seed at ss lies outside the ±10 ps that the transistor loop's lock rule allows.

## Redesign of the reference mirror and the sink

The sizes of this section are on the branch `pump` (attempt 6 is its commit f5c7399, the decks' presets from the idle operating point its commit 8a00df3 and attempt 21 its commit 0e0ca0d) and not in this tree, whose pump is still the one drawn above, because the match at ss and 0.50 V stays outside 5 % and neither the pump bench nor the loop's rows have run on the new sizes.

### Method

Each attempt ran the fit's `pump_currents` from `benches/fit.sh` on the bias, PFD and pump drawn together, for the nominal die and for seeds 1 to 8 at 0.20, 0.35 and 0.50 V with trim 01, four decks at a time. The seed decks at 0.35 V ran without the ladder, which the currents do not need. The script lives outside the repository (`/tmp/pump_runs/eval.sh CORNER LABEL`) and builds its cells from the sign-off run's netlist with the pump under test in place of the committed one. Spreads are three standard deviations of the eight seeds over the nominal die's down current, which gives 33.7 % for the pump of commit f5bfbdb as the sign-off run did. The match is (up − down)/mean, given as the seeds' mean and three standard deviations.

The components were split at DC first. A deck of the bias, PFD and pump with `dn` held on and vctrl at 0.35 V reads the same down current as the transient, and with mismatch kept on some devices only it gives each part's share over seeds 11 to 50.

| Part drawn alone (40 seeds, DC, 0.35 V, tt) | Size | 3σ of the down current (%) |
|---|---|---|
| bias | as drawn | 4.0 (seeds 1 to 8) |
| reference mirror NP1, NP2 | 72 and 320 fins by 24 gates | 4.2 |
| reference mirror NP1, NP2 | 72 by 12 | 7.2 |
| reference mirror NP1, NP2 | 144 by 16 | 5.0 |
| reference mirror NP1, NP2 | 288 by 12 | 5.2 |
| reference mirror NP1, NP2 | 576 by 6 | 6.8 |
| reference mirror NP1, NP2 | 1152 by 6 | 5.0 |
| reference mirror NP1, NP2 | 2304 by 6 | 3.7 |
| reference mirror NP1, NP2 | 3456 by 4 | 3.7 |
| sink, unit and NN1 at four units | 12 fins by 6 gates | 10.0 |
| sink | 24 by 6 | 9.3 |
| sink | 14 by 7 | 8.5 |
| sink | 16 by 8 | 7.2 |
| sink, NN1 96 by 12 | 12 by 6 | 8.2 |
| sink, NN1 128 by 16 | 16 by 8 | 6.0 |

NP1 carries only the bias's 10 µA, so fins in parallel take it into weak inversion, where the spread falls with the root of the fins. Gates in series average less than fins, because the devices near the source set most of the current. Four gates of 3456 fins match better than 24 gates of 72 and need 40 devices fewer. The sink's legs switch, so their length is held at 8 gates, while NN1 is static and is made twice as long.

### Attempts

Sizes are fins by gates. "Unit" is the sink's unit of 10 µA, and NN1 takes four units wherever it is sized anew. Figures are at tt unless named.

| Attempt | NP1 and NP2 | NN1 and unit | Amplifier pairs, NP3 | Corner | Nominal down (µA) | 3σ of the down current (%) | Match mean, 3σ at 0.20, 0.35, 0.50 V (%) | Nominal match at 0.20, 0.35, 0.50 V (%) |
|---|---|---|---|---|---|---|---|---|
| as drawn, f5bfbdb | 72, 80 by 24 | 6 by 3, 6 by 3 | 8 by 4, 16 by 1 | tt | 43.22 | 33.7 | −0.24, 4.64 / −0.90, 2.93 / +0.50, 4.91 | −0.71, −1.03, +0.65 |
| 1 | 576, 2560 by 6 | 64 by 8, 16 by 8 | 8 by 4, 16 by 1 | tt | 44.48 | 6.7 | −1.56, 3.59 / −2.64, 1.63 / 0.00, 5.40 | −2.08, −2.78, −0.86 |
| 2 | as 1, with 20 fF on `vdum` | | | tt | 43.13 | not run | not run | −8.64, −6.00, +3.47 |
| 3 | 576, 2560 by 6 | 48 by 6, 12 by 6 | 8 by 4, 16 by 1 | tt | 44.30 | 10.2 (DC) | not run | −0.99, −1.28, +0.62 |
| 4 | 3456, 15360 by 4 | 128 by 16, 16 by 8 | 32 by 4, 16 by 1 | tt | 45.77 | seed 2 at 0.35 V found no operating point | | −1.26, −1.76, +1.95 |
| 5 | 3456, 14500 by 4 | 128 by 16, 16 by 8 | 8 by 4, 16 by 1 | tt | 43.26 | 5.6 | −0.99, 5.22 / −0.91, 2.94 / +1.65, 7.68 | −0.73, −0.72, +1.21 |
| 6 | 3456, 14500 by 4 | 128 by 16, 16 by 8 | 16 by 4, 32 by 2 | tt | 43.25 | 5.7 | −0.74, 2.37 / −0.91, 1.03 / +2.07, 4.51 | −1.23, −1.20, +1.03 |
| 6 | | | | ss | 38.16 | 4.4 | +2.12, 3.24 / +0.19, 2.23 / +0.80, 7.13 | +1.24, −0.79, −1.18 |
| 6 | | | | ff | 53.50 | seed 1 at 0.35 V found no operating point | | −0.74, −0.32, −0.58 |
| 21, committed | 3456, 14500 by 4 | 128 by 16, 16 by 8 | 16 by 4 and 32 by 4, 32 by 2, NN14 8 by 8, NP10 and NP11 16 by 16 | tt | 43.59 | 5.5 | −1.16, 1.96 / −0.90, 0.98 / +2.72, 3.74 | −1.69, −1.69, +1.76 |
| 21, committed | | | | ss | 38.00 | 4.5 | +1.89, 2.49 / +0.31, 2.28 / +0.26, 6.27 | +0.91, −0.65, −1.68 |
| 21, committed | | | | ff | 53.44 | 6.7 | −0.66, 1.37 / +1.06, 1.82 / −0.47, 1.05 | −1.15, −0.46, −0.78 |

A capacitor on `vdum` again made the match worse. With attempt 5 the offset of the amplifier at 0.50 V over 24 seeds at DC was 8.5 mV σ, 7.0 mV of it from the NMOS pair NN12 and NN13 and 3.8 mV from its load NP10 and NP11. Pairs of 32 fins by 4 gates cost about 1 % of nominal match, so attempt 6 takes 16 by 4 and gives NP3 a second gate, which lowers its output conductance at the top of the window.

### Replica amplifier at the top of the window

At ss and vctrl = 0.50 V the replica amplifier's NMOS pair runs out of headroom. In the idle operating point of attempt 6 (both currents into `vdum`) tn sits at 0.261 V, na at 0.306 V and vbp at 0.307 V, so NN12 and NN13 have less than 50 mV across them and the pair's transconductance is low. The PMOS pair is nearly off there, because tp is held near the supply. The amplifier's output range is narrow as well. With NP3 at 24, 32, 40, 48 and 64 fins by 2 gates, the nominal up current at 0.50 V moves from 35.4 to 38.1, 39.9, 41.0 and 42.2 µA against a down current of 38.5 µA, because vbp meets a limit of that range on either side of 32 fins.

You can split the match over the devices with the hook `keep` of the evaluation script, which keeps the mismatch on the pump's devices whose names match and sets it to zero on every other device of the deck. The draws of the kept devices are the same as in the full run. Attempt 6 at ss and 0.50 V gives:

| Devices that keep their mismatch | Run | 3σ of the match (%) |
|---|---|---|
| every device | `final` | 7.13 |
| amplifier (NP6 to NP11, NN10 to NN14) | `kamp` | 6.42 |
| NMOS half (NN12, NN13, NN14, NP10, NP11) | `knside` | 4.48 |
| NN14 alone | `knn14` | 2.28 |
| PMOS half (NP6 to NP9, NN10, NN11) | `kpside` | 2.82 |
| steering (NP4, NP5, NN8, NN9) | `ksw` | 2.79 |
| sources, mirrors and trim switches (NP1 to NP3, NN1, NN3 to NN7) | `ksrc` | 1.87 |

Each attempt below changes attempt 6 as named and ran the nominal die and seeds 1 to 8 at ss and 0.50 V alone (`levels=0.50 ./eval.sh ss RUN`).

| Attempt | Change | Run | Nominal up, down (µA) | Nominal match (%) | Match mean, 3σ (%) |
|---|---|---|---|---|---|
| 6 | none | `final` | 38.08, 38.53 | −1.18 | +0.80, 7.13 |
| 7 | NN12, NN13 32 by 4, NP10, NP11 16 by 8 | `a7` | 35.92, 38.53 | −7.01 | −5.27, 5.16 |
| 8 | NN12, NN13 32 by 4 | `a7b` | 37.88, 38.47 | −1.52 | +0.41, 6.78 |
| 9 | NP10, NP11 16 by 8 | `a7c` | 36.65, 38.58 | −5.13 | −3.25, 5.92 |
| 10 | NP10, NP11 16 by 16 | `c7a` | 38.08, 38.56 | −1.25 | +0.89, 6.80 |
| 11 | NP3 64 by 2 | `c7b` | 42.19, 38.53 | +9.07 | +11.83, 14.82 |
| 12 | NP3 32 by 3 | `c7c` | 34.28, 38.52 | −11.66 | −11.69, 5.21 |
| 13 | NP3 24 by 2 | `c7d` | 35.42, 38.53 | −8.42 | −6.57, 5.59 |
| 14 | NP3 48 by 2 | `c7e` | 40.99, 38.53 | +6.19 | +8.52, 11.31 |
| 15 | NP3 40 by 2 | `c7f` | 39.85, 38.53 | +3.36 | +5.49, 9.16 |
| 16 | NP10, NP11 lvt, NP3 48 by 2 | `c8c` | 38.13, 38.57 | −1.14 | +0.86, 7.90 |
| 17 | NP4, NP5 12 fins | `c9a` | 40.30, 38.39 | +4.84 | +6.24, 9.25 |
| 18 | NN14 8 by 8 | `c10a` | 38.07, 38.54 | −1.23 | +0.72, 6.69 |
| 19 | as 18, Ccomp 4 pF | `c10b` | 37.91, 38.53 | −1.62 | +0.37, 6.63 |
| 20 | as 18, NN12, NN13 rvt | `d1` | 38.00, 38.57 | −1.49 | +0.59, 7.35 |
| 21 | as 18, NN12, NN13 32 by 4, NP10, NP11 16 by 16 | `e1` | 37.85, 38.50 | −1.68 | +0.26, 6.27 |

Wider loads (attempts 7 and 9) lower their share of the offset but raise na, and the pair's drains then stand at different levels, which shifts the nominal match by 4 to 6 %. Loads of 16 by 16 keep the current density of 8 by 8, so na stays put. In attempt 16 the lvt loads with NP3 at 48 fins put vbp and na within 3 mV of each other and the idle offset of `vdum` fell from 0.8 to 0.15 mV, yet the seeds spread more, because the loads then run deeper in weak inversion. NN14 of 3 by 3 was half a unit of the old sink, and at 8 by 8 it is half a unit of the new one. A larger Ccomp changed little, so the spread is not the slew of vbp after one-sided pulses.

Attempt 21 is committed. Over the whole window it gives the rows of attempt 21 in the first table, with the best match at ss and 0.50 V of every attempt whose nominal match stayed within 2 %, but still above 5 %.

### Operating point of the pump decks

Seed 1 at ff and 0.35 V stopped with "Transient op failed, timestep too small". Its log shows that both gmin steppings failed and source stepping then failed as well. The other decks at ff and most at ss had reached their operating point by source stepping alone, so the failure of one seed was a matter of luck. The solver starts every node of the pump at 0 V except vbp and vdum, and at ib_pump = 0 V the reference mirror's 3456 and 14500 fins a gate carry amps against the bias's 10 µA. A preset of ib_pump and the mirror's stack nodes let seed 1 converge by source stepping, but attempt 21 then failed at ff and 0.20 V for the nominal die, so a few presets only move the failure about.

The pump decks of the fit's script now preset every node of the pump, ib_pump, ib_amp and vmid from the nominal die's idle operating point at the deck's vctrl (`pump_idle_point`, one static run of about 7 s a level, written to `pump_idle_VCTRL.op` and shared by the seeds), and the PFD in its reset state with ref and div low, as the deck's sources start. At ff every one of the 27 decks of attempt 21 then converged without gmin or source stepping, seed 1 at 0.35 V included. At tt and ss most decks still reach their operating point by source stepping (26 of 27 at tt, 20 of 27 at ss), which the presets do not change. The hold, release and lock window decks keep their own presets and were not run.

### Pump bench of attempt 6

`signoff sim signoff/portile.toml pump --corner tt` on commit f5c7399 gives the rows below, against the same bench on f5bfbdb. The reference spur row holds.

| Figure | f5bfbdb | f5c7399 |
|---|---|---|
| Static offset, nominal die (ps) | 3.10 | 5.01 |
| Static offset, worst seed (ps) | 9.52 (seed 2) | 11.96 (seed 2) |
| Worst spur (dBc) | −70.08 | −66.54 |
| Window match at 0.20, 0.35, 0.50 V (%) | −0.67, −1.03, +0.73 | −1.19, −1.23, +1.23 |
| CPU of the bench (s) | 618 | 744 |

One seed deck at 0.20 V (`ngspice -b seed_1_0.20.sp`, one thread) took 18.1 s of user time before and 27.5 s after, although the pump has 133 devices in place of 144.

### Status

Open. With attempt 21 the down current spreads by 5.5 % at tt, 4.5 % at ss and 6.7 % at ff (3σ at 0.35 V), within ±10 %. The up and down currents match within 5 % (3σ) at every level at tt and ff and at 0.20 and 0.35 V at ss, but at ss and 0.50 V they reach 6.27 % (7.13 % for attempt 6), where the NMOS pair's headroom sets the match. Every pump deck at ff now finds its operating point. The pump bench has not run on attempt 21, so the worst seed's static offset at tt (11.96 ps for attempt 6) is not known for it, and the loop's bandwidth rows have not run with the new currents. The pump has 154 devices in place of 133, and one seed deck at 0.20 V (`ngspice -b seed_1_0.20.sp`, one thread) takes 22.2 s of user time in place of 27.5 s, with the sweeps of other runs loading the machine.

None of these sizes or presets is in this tree, so the sign-off runs of this tree read the pump of commit f5bfbdb.
