# Datasheet: row count of the run's table

## What failed

`make datasheet` on the CI run of commit fa129d0 wrote `doc/results.md` and then stopped in `doc/datasheet.sh` with "build/signoff/portile/spec/table.md has 27 rows and signoff/portile.limits.toml has 23". The datasheet and its plots therefore stay those of the CI run of commit 1bf66ff.

## Cause

The run's table holds a line for every row that signoff judged, which are the 23 rows of the limits file and the four rows of the bias (`bias_vmid_spread`, `bias_output_spread`, `bias_start` and `bias_vmid_supply`) that the configuration adds in its own `[[spec]]` entries. `doc/datasheet.sh` read its rows from the limits file alone, so it counted 23 against 27.

## Fix

The generator reads its rows from the limits file and then from the configuration (commit 620084b). With the step that names the run's commit replaced in a scratch copy, because the tree had changed since that run, it wrote a datasheet of 143 lines and its three plots from the CI run of commit fa129d0, with the bias's rows in the table. The datasheet of the release is made from the final CI run, which README names.
