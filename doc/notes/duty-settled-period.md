# Duty read from an output period that had not settled

The duty bench read the last whole output period of runs that stopped as soon as that period was complete at the
slow corner. That was the second whole period at 200 MHz and the first at 50 MHz, and nothing checked that the
period was the input period. At another frequency, corner or count the first periods can still carry the start:
the cells come out of reset and the combiner can come up set under `uic`.

A copy of the 200 MHz run at 100 MHz, count 4, at slow shows it. The copy is the 200 MHz part of the deck that signoff
wrote for the typical run of commit e82344f, with the slow corner's models, the cell netlist of the slow duty run of the recorded
CI run (commit 5a056c2), `fref` 100 MHz, count 4, a 52 ns run and a wrdata of `clk_out`, run by hand with
`ngspice -b` in build/. Its `clk_out` periods at vdd/2 were:

| Output period | Length | Duty |
|---|---|---|
| 0.996 to 2.264 ns (start-up pulse) | 1.268 ns | 34.7% |
| 2.264 to 3.806 ns (start-up pulse) | 1.541 ns | 41.5% |
| 3.806 to 19.419 ns (first rise of cycle 0 lost) | 15.613 ns | 68.0% |
| 19.419 to 29.419 ns | 10.000 ns | 50.1% |
| 29.419 to 39.419 ns | 10.000 ns | 50.1% |
| 39.419 to 49.419 ns | 10.000 ns | 50.1% |

Fix: the bench now runs to the fourth whole output period at 200 MHz and the third at 50 MHz, and prints a duty only
when the measured period and the one before it are each within 0.2% of the input period. Otherwise it echoes the
reason and prints no duty, so the row fails with no value. The copy above, with these checks, read 50.10% over a
period of 9.99997 ns with 9.99995 ns before it (`input_cycle_200` 3).
