# Sweeps: the run pool leaves cores idle

## What failed

`make wires2x JOBS=5` on commit 620084b ran its model runs one at a time, and the machine's load stood near 4.7 on 8 cores while `make crossings JOBS=3` ran beside it. Planned that way, the doubled-wire sweep would have run its six loop runs two at a time after the six model runs, and the small benches only after those, for about 3.5 hours.

## Cause

`sweep_pool` in `benches/sweep.sh` starts the runs in the order of its list and waits until the next run's weight fits in the free cores. A model or loop run weighs 3, so with 5 cores a second one never fits, and the runs of weight 1 behind it in the list wait as well.

## Workaround

The sweeps of commit 620084b ran as several parts at once, each chosen with `--crossing`, `--bench` and `--corner`, and `--table` then wrote each table from every run's folder. README gives how the parts were stopped and started.

## Fix

`sweep_pool` now starts the first waiting run in its list that fits the free cores, and waits for a run to finish only when none fits, so the small benches fill the cores that a model or loop run leaves. `sweep_estimate` replays the same rule. It was checked with stand-in runs of weights 3 and 1 on 4 cores, where the runs of weight 1 started beside a model run as soon as it held its cores. The sweeps of commit 620084b ran with the old pool.
