# Whole-transistor settling run at typical

Run by `make loop-full` (`signoff sim signoff/narix.toml loop_full --corner typ`) on the tree of commit 1e7b85b.
Every block is transistors (schematic netlists, no layout), and the controller is the RTL in d_cosim. The output
of that run is `loop_full_typ.txt`, and the skew at each reference cycle after tracking began is
`loop_full_typ_trace.csv`. Its last line, the count of its 81 rows, was added later, when the trace reader began to
require it; the rows are as the run wrote them.

| Figure | Value |
|---|---|
| settle_locked | 1 |
| settle_cycles (reference cycles to stay inside 4 LSB) | 9 |
| settle_locked_cycles (reference cycles to `locked`) | 36 |
| settle_skew_ps (mean skew once settled) | -8.2 ps |
| settle_step_lsb (start error against the settled point) | -4.6 LSB |
| CPU time | 53 min 26 s (54 min 18 s wall) |

The run started 16 fine LSB from the model's lock codes, but at that commit the fixed delay that the model takes from
the block benches was about 95 ps off the loop's own, so the start lay 4.6 LSB from where the loop settled, not 16.
The controller also spent its first three `clk_div` periods in reset and code load, and `clk_out` was loaded by the
first tree level with its branch buffers. The run has not been repeated with a 16 LSB step.
