# Sweeps of commit 620084b: how they were run

`make crossings` and `make wires2x` ran to their end on commit 620084b, the tree of the CI run of commit 0616ef3 apart from records and `signoff/pending`. 23 of the 28 crossing runs ran and 5 failed, and 45 of the 46 doubled-wire runs ran and 1 failed, each with its reason in `doc/crossings.md` and `doc/wires2x.md`. The doubled-wire sweep ran its points at the usual loads itself, because no sign-off run of that tree stood beside it.

## Parts and restarts

To keep the eight cores busy, each sweep ran as several parts at once, chosen with `--crossing` and `--bench`, and `--table` then wrote each table from every run's folder (the pool's order is in `sweep-pool-order.md`). The first crossing part was stopped during the loop run at ss and −40 °C, which was then run again from its start. The first doubled-wire part was stopped after its first model run, and the whole doubled-wire sweep was begun again with more cores. Two doubled-wire pools were ended while runs of theirs were going, so that other parts could take the runs that they had still to start, and the runs that they had begun went on to their end. Every run in the tables ran whole.

The runs that the tables mark as having uncommitted changes ran while one of the two tables, which no bench reads, stood rewritten by a part that had ended.

## Status

The tables stand as records of commit 620084b. The benches have changed since (time steps from the band's period, operating points of many copies, one ten-cycle run on transistors), and the sweeps have not been run again on the later tree.
