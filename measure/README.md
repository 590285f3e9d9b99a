# Measurement tools

These tools read the tables that the benches write with ngspice `wrdata` and print the figures that the rows need. Each figure is printed as one `name = number` line. Any error (a missing file or column, a garbled table, a window outside the table) ends the tool with a message on stderr and exit status 1, and nothing is printed on stdout.

## Building and testing

You build the tools with `make -C measure` and run the tests with `make -C measure test`. Only g++ with C++17 and the standard library are needed. The tools are placed in `build/measure/bin/`, and the test runner prints one line per test and the totals.

## Tables

The benches must set `wr_singlescale` and `wr_vecnames` before `wrdata`, so that the table has one header line of names, `time` first, and one row of numbers per time point. You give each column by the name that the header shows, in any case (for example `v(ref)` or `i(vdd)`). A short or long row, a field that is not a number, a time that does not increase and a table without rows are errors.

## Tools

| Tool | Command | Figures |
|---|---|---|
| Lock | `loop_measure --table FILE --ref COL --div COL --osc COL --supply-current COL --vdd V --n N [--cycles K] [--tolerance-ps T] [--settle-ps S] [--threshold V] [--flag COL] [--power-from S --power-to S] [--phase-out FILE]` | `locked`, `phase_offset_ps`, `settling_ps`, `phase_error_max_ps`, `missed_edges`, `count_min`, `count_max`, `ref_count_min`, `ref_count_max`, `power_mw`, `cycles`, `flag_cycles` (with `--flag`) |
| Correction | `correction_measure --table FILE --ref COL --div COL --osc COL --control COL --supply-current COL --vdd V --n N [--cycles K] [--threshold V] [--against FILE]` | `corrects`, `error_first_ps`, `error_last_ps`, `control_change_mv`, `pulse_change_mv`, `common_change_mv`, `net_change_mv`, `count_min`, `count_max`, `missed_edges`, `power_mw`, `cycles` |
| Pulse width | `pulse_measure --table FILE [--table FILE ...] --column COL --period-ps P [--from S --to S] [--threshold V]` | `min_high_ps`, `min_low_ps`, `min_pulse_pct` |
| Frequency | `freq_measure --table FILE --column COL [--from S --to S] [--threshold V]` | `f_ghz`, `first_rise_s` |
| Mismatch | `mismatch INPUT OUTPUT` | `devices` |

Times are in seconds and voltages in volts. The defaults are K = 20 cycles, T = 10 ps, S = 1 ps and a threshold of vdd/2 for `loop_measure`, and K = 10 cycles and a threshold of vdd/2 for `correction_measure`. `pulse_measure` and `freq_measure` take halfway between the lowest and highest sample of the window as their default threshold, and the whole table as their default window.

## Lock

Every rising edge of `ref` is paired with the nearest rising edge of `div` within half a reference period, and the phase error is t_div − t_ref. A positive error means that `div` lags, which makes the PFD pump up. A reference edge with no `div` edge in that range is a missed edge. The reference period is the median spacing of the `ref` edges. A reference edge closer than half a period to either end of the table is not judged, because its `div` edge may lie outside the table. `cycles` is the number of judged reference edges.

The window is the last K judged reference cycles. The loop is locked when, over the window, every phase error is within ±T, no edge is missed, every division ratio is exactly N and the loop has settled. The division ratio is the number of `osc` rising edges from one `div` rising edge up to the next, counting each `div` interval that starts and ends within the window widened by half a reference period. `ref_count_min` and `ref_count_max` give the same count between reference edges. `phase_error_max_ps` is the largest magnitude of the phase error over the window. A figure that has nothing to measure (all edges missed, or no `div` interval) is printed as `nan`, and `locked` is then 0.

The loop must also have settled: the mean phase errors of the window's first and last halves (ten cycles each by default) must agree within S, and `settling_ps` is their difference. `phase_offset_ps` is the mean phase error over the last half. With `--flag`, `flag_cycles` counts the reference cycles of the window in which that column is above the threshold at the reference's falling edge, which is where the logic samples the lock window's flag.

`power_mw` is the average of −vdd × i over the window, or between `--power-from` and `--power-to`, by the trapezoid rule. ngspice gives a negative current for a source that delivers power, so a supply that delivers gives a positive figure.

With `--phase-out`, the tool writes a header line `time phase_error_ps` and then one line for each judged reference edge: the edge time in seconds and the phase error in ps, or `nan` for a missed edge.

## Correction

`correction_measure` judges a run that starts near lock with a small phase error, over its first K judged reference cycles. It pairs edges and counts division ratios as `loop_measure` does. `pulse_change_mv` reads the first correction across its pulse alone: the control's mean over an eighth of a reference period that starts an eighth of a period after the later edge of the first judged pair, where the PFD and pump have turned off, less its mean over the eighth of a period that ends at the pair's earlier edge, where they have not yet acted. A control that still drifts from the run's start (the pump's stacks settling from their initial conditions) moves it by about a quarter period's drift, where it would move a reading over the whole cycle by a period's. `control_change_mv`, the control's value at the earlier edge of the second judged pair less its value at the earlier edge of the first, is the step that the first correction leaves over the whole cycle, and is printed beside it. The run corrects (`corrects` = 1) when no edge is missed, every division ratio is exactly N, the phase error's magnitude is smaller in the last cycle than in the first, and the pulse change has the sign of the first error, because a late `div` must raise `vctrl`.

With `--against` the run is judged beside its twin, a run from the same preset with a first error of the other sign, whose table has the same columns. The mean of the two pulse changes (`common_change_mv`) is what the control does in both runs alike, the pump's switching kick across the pulse and any drift from the start, and the run then corrects only when its pulse change less that mean (`net_change_mv`) has the sign of its first error. A twin from the same side of lock fails. `power_mw` is averaged from the first to the last of those reference edges.

## Pulse width and frequency

Only a pulse that starts and ends within the window counts. `min_pulse_pct` is the narrower of the two pulses as a percentage of `--period-ps`. With several tables, each figure is the worst (smallest) over all of them, so that one call covers every seed of a mismatch run. A window without a whole high and a whole low pulse is an error. `f_ghz` is the number of rising-edge intervals in the window over the time from the first to the last rising edge, and `first_rise_s` is the time of the first rising edge in the window, which a bench uses to align a source with a clock.

## Mismatch

`mismatch` copies the netlist and appends `delvtrand={mismatch*agauss(0, vt_sigma/sqrt(NFIN), 1)}` to every device line inside a `.subckt` whose name starts with `N` (continuation lines starting with `+` belong to the line above), with the device's own fin count for NFIN. It is written ahead of any end-of-line comment on the last line of the device. Every other line is copied unchanged, including device lines outside a `.subckt`. A device without `nfin`, with a fractional or non-numeric `nfin`, or with `delvtrand` already, is an error, and so is a `.subckt` without `.ends`.

ngspice draws `agauss()` anew for each instance of a subcircuit, so every instance of a cell gets its own offsets, and `.option seed=N` repeats the same draws from run to run. The deck that includes the netlist sets `.param mismatch` (1, or 0 for none) and takes `vt_sigma` from the corner. It must give its `.option seed=N` ahead of the corner's header, because ngspice keeps the first seed option that it reads and the header of `signoff` carries one of its own.
