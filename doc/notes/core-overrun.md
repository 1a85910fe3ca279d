# Core overrun window

The controller reads `overrun` on the rising edge of `clk_div` and takes it as too much delay during the count search. A cell's own flag (`overrun` of `ccdc`) is set by a trigger that finds the cell busy and cleared by the next trigger that finds it idle. When the cell delay lies between one and two reference periods, each cell is busy at every other trigger, so its flag is high for one period in two. The core used to drive the port with the OR of the two flags, which alternates or sticks at the four-to-one sampling of `clk_div`, so the search could miss an overrun.

## Design

`overrun_window` (spice/overrun_window.sp) sits between the cell pair and the port:

- an OR2 of the two cell flags;
- a set-dominant NOR latch that captures any flag at once;
- a `sg13g2_dfrbpq_1` output register clocked by `clk_div_b`, which loads the latch once per `clk_div` period;
- a clear pulse, about five inverter delays wide, that starts two inverter delays after the strobe, when the register has taken the latch. The pulse is blocked while a flag is high, so an overrun that spans the strobe is reported in both windows and one that begins during the pulse is kept.

The register is loaded on the falling edge of `clk_div`, so the value is stable for half a `clk_div` period on each side of the edge that the controller samples. The port therefore reads the OR of both flags over one `clk_div` period, held for the next period and then refreshed. In the core the window's `park` input is `sleep`, which also resets div4 and the cells, as described in the note on core standby. It clears the latch and the register, so a flag left from before standby never reaches the first window after a wake.

| Port | Direction | Use |
|---|---|---|
| `flag_a`, `flag_b` | in | overrun flags of cells A and B |
| `strobe` | in | `clk_div_b` from div4 |
| `park` | in | high while parked, clears the latch and the register |
| `overrun` | out | to the controller's synchroniser |
| `vdd`, `vss` | supply | |

Every deck that includes spice/narix_core.sp must also include spice/overrun_window.sp.

## Bench

benches/overrun.sp runs the receiver, the code bank, both cells, the window, div4 and the edge combiner at 250 MHz, with a `sg13g2_buf_4` and a `sg13g2_buf_1` as the logic's clock and overrun pins. The detector and the settle gate load `fe`, the select bank's first stages load `ccdu_out`, and every net between the blocks carries its wire estimate (doc/notes/bench-loads.md). The count steps from 1 to 11 and back through the bank. Count 11 gives a cell delay of about 5.9 ns at typical (t0 + 11 tr from the ccdc bench of the `.ci/run` of 5a056c2, schematic), between one and two periods, so each cell misses every other trigger. No single count stays between one and two periods at both the slow and the fast corner, so the slow corner misses two triggers in three instead.

`python3 -m narix.core_bench overrun` reads the waveforms and judges the port at each rising `clk_div` edge against the flags over the window between the two falling edges before it. A window in which a flag is high at least 15% of a reference period from both ends must read 1, and a window with no flag high within that margin must read 0. Windows where a flag only touches an end are not judged. The script fails when fewer than two windows of each kind are seen.

| Figure | Row | Limit |
|---|---|---|
| `overrun_missed_edges` | `overrun_window` | 0 |
| `overrun_false_edges` | `overrun_false` | 0 |

## Results

Schematic, one run of `signoff sim signoff/narix.toml overrun --corner CORNER` at each corner, 127 ns each, at commit cc55ee0. The overrun bench of the `.ci/run` of 5a056c2 gave the same window counts, with no missed or false window.

| Corner | Flag pattern at count 11 | Windows with an overrun | Windows without | Missed | False | CPU |
|---|---|---|---|---|---|---|
| typ | high one period in two | 3 | 3 | 0 | 0 | 276 s |
| slow | high two periods in three | 3 | 3 | 0 | 0 | 275 s |
| fast | high one period in two | 3 | 3 | 0 | 0 | 271 s |

At every corner the port rose at the first falling `clk_div` edge after the flags began and fell at the second falling edge after they ended.

With the core's loads and wire estimates (commit af61df5, `--corner CORNER --samples 0`) the typical and slow runs again saw three windows of each kind, with no missed and no false edge. The fast run saw no window with an overrun, so both rows were not measured there: the code bank never took count 11 (doc/notes/code-bank-strobe-edge.md).
