# Datasheet: row count of the run's table

## What failed

`make datasheet` on the CI run of commit fa129d0 wrote `doc/results.md` and then stopped in `doc/datasheet.sh` with "build/signoff/portile/spec/table.md has 27 rows and signoff/portile.limits.toml has 23". The datasheet and its plots therefore stay those of the CI run of commit 1bf66ff.

## Cause

Not traced. The run's table holds one line for each row, the two stretch rows (`divider_range_stretch` and `jitter_stretch`) among them, and the generator compares that count with the rows that it reads from the limits file. Which four lines the two counts differ by was not worked out.

## Status

Open (`datasheet` in `signoff/pending`). The generator's check must be mended and the datasheet made again from the final run of the final tree.
