# Duty bench of the core

The `duty` bench (benches/duty.sp) runs an instance of `narix_core` on transistors with the codes held by static
sources on its ports, so every block, load and `cw_*` wire estimate between blocks is the one in
spice/narix_core.sp. The ports carry the loads of the loop harness: one root-to-leaf path of the receiver tree on
`clk_out`, the data receiver copy on the pad, and the logic's input pins on `clk_div`, `pd_late` and `overrun`. A
50% clock with 100 ps edges comes from a 50 ohm source into the 200 fF of the pad. `run` is high from the start.

The codes reach the cells and the combiner only through the code bank, on the rising edge of `clk_div_b` from
div4. div4 leaves reset on the first `clk` edge, so the strobe follows bump edges 4, 8, 12 and so on. Both
frequencies are run in one transient, to avoid a second wait for the first strobe (four 20 ns periods at 50 MHz):

| Part | Bump clock | count | invert | coarse | fine | Codes taken at |
|---|---|---|---|---|---|---|
| 200 MHz | 5 ns period, rising edges 0 to 7 from 0.5 ns | 2 | 0 | 10 | 14 | strobe of edge 4 (about 21.3 ns) |
| 50 MHz | 20 ns period from edge 8 at 40.5 ns | 12 | 1 | 10 | 14 | strobe of edge 8 (about 41.3 ns) |

The count and `invert` sources step at 32.5 ns, after `clk_div` has risen on edge 6, as the logic moves its codes
on `clk_div`. Edge 8 is the first edge of the 20 ns period, so every cell started after its strobe runs at count 12
on the slow clock, and the rise comes from cell B on the falling bump edges. The run is 106 ns long and ends 1.5 ns
after the last edge it needs at the slow corner.

Count 2 with coarse and fine near the middle of their range holds at 200 MHz at every corner. Count 12 keeps the
cell delay between about 4.6 ns (fast) and 9.5 ns (slow), well inside the 20 ns period.

## Measurement

For each part the first rise on `clk_out` is followed forward from the first trigger edge after the strobe (`clk`
at 200 MHz, `clk_b` at 50 MHz) through `done`, `ccdu_out` and the lines. The duty is read at vdd/2 over the period
after that rise. A duty (`duty_F_pct`, F is 200 or 50) is printed only when all of these hold, otherwise the run
echoes the reason and the row fails with no value:

- the strobe comes within 2 ns after its bump edge;
- the bank outputs hold the codes of the part as the first cell starts (`bank_count_F`, `bank_invert_F`,
  `bank_bypass_F`);
- the measured period (`period_F_ns`) and the one before it (`period_before_F_ns`) each lie within 0.2% of the
  input period, which is 10 ps at 200 MHz and 40 ps at 50 MHz (doc/notes/duty-settled-period.md).

Under `uic` the bank already took count 2 on the first rise of `clk_div_b` at start-up (0.27 ns at typical), and
the first output periods were already settled at typical. Nothing holds that start-up state, so the bench reads
only cells started after the strobe.

The high time less half a period is split into four parts that add up exactly, each `clk_out` edge traced back
through `ccdu_out` and the `done` pulse of its cell to the `clk` or `clk_b` edge that started it.

| Figure | Part of the high time |
|---|---|
| `rx_F_ps` | receiver: spacing of the two receiver edges less half a period |
| `cells_F_ps` | delay of the cell that ends the pulse less that of the cell that starts it |
| `combiner_F_ps` | combiner set path against reset path |
| `lines_F_ps` | coarse line, fine line and output driver, rise against fall |

`cell_F_ns`, `latency_F_ns` and `input_cycle_F` give the cell delay, the delay from the receiver edge to `clk_out`
and the receiver cycle of the measured rise (from the first `clk` edge at 200 MHz, from edge 8 at 50 MHz).

## Results

`signoff sim signoff/narix.toml duty --corner CORNER --samples 0`, schematic netlists with the extracted fine line.
Every corner ran the deck of commit 5916bef. Parts in ps.

| Corner | duty_200_pct | rx | cells | combiner | lines | duty_50_pct | rx | cells | combiner | lines |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 50.00 | 4.9 | -8.7 | 2.2 | 1.7 | 49.98 | -6.6 | 7.2 | -7.3 | 3.0 |
| slow | 50.34 | 19.0 | -10.4 | 10.7 | -2.1 | 49.95 | -11.2 | 9.6 | -6.5 | -1.7 |
| fast | 50.13 | 5.8 | -5.3 | 3.7 | 3.4 | none | | | | |

At fast the bank did not take the 50 MHz codes, so the run gave no `duty_50_pct` (doc/notes/duty-bank-fast.md).
The measured periods lay within 2.0 ps of the input period at every corner (at fast, 200 MHz, they alternate by
about 2 ps at the `clk_div` rate). The mismatch samples have not been run with the core instance.

The receiver part fell from 22.3 to 4.9 ps at typical against the bench with stand-in loads (CI run of commit
5a056c2). The core puts 15.2 fF of wire on `clk` and 9.2 fF on `clk_b` and hangs div4 on `clk`, which delays the
rising `clk` edge more than the `clk_b` edge and so offsets part of the duty error of `fe`.

With tests/faults/ccdc_pair_code_swapped.patch applied to a copy of the tree (the patch applies as it stands), the
typical run gave 40.90% at 200 MHz (`cells_200_ps` -468), outside 47 to 53%, and 49.98% at 50 MHz, where count
12 has bits 0 and 1 equal.

## Run time

The runs took 7.0 to 7.8 minutes of wall time (typical 7.0 and 7.8, slow 7.2 and 7.3, fast 7.3), one ngspice process each
with other runs on the machine. The bench with stand-in loads took 6.2 minutes at typical in its two runs of 29 and
87 ns and gave 50.09% and 49.94% there (doc/floorplan.md, commit 6f990da), so the core instance costs about a fifth
more a run for 106 ns of simulated time in place of 116.
