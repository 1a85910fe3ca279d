# edge_combiner: set-reset output of the cycle-controlled unit

The combiner turns the `done` pulses of the two ccdc cells into the delayed clock. With `invert` low, `out` rises on the rising edge of `set_a` and falls on the rising edge of `set_b`, and `invert` swaps the two. With `bypass` high, `out` follows the receiver clock `clk`, inverted when `invert` is high.

| Port | Dir | Function |
|---|---|---|
| `set_a`, `set_b` | in | ccdc pulses, 150 ps to 1 ns wide, never overlapping |
| `clk` | in | distributed receiver clock |
| `invert`, `bypass` | in | from the code bank |
| `out` | out | `ccdu_out`, the select bank's first settling stage (nx_inv_2) and 13 fF |
| `vdd`, `vss` | supply | |

## Circuit

- Two transmission-gate muxes (`nx_comb_mux2`) swap the pulses under `invert`. Both pulses pass through the same kind of mux, so the swap adds no skew.
- `nx_comb_latch` holds node `z` with a weak keeper. A 2 um n device pulls `z` low while its gate is high (set), and a 4 um p device pulls it high while its gate is low (reset). An inv_4-sized stage drives `out` from `z`.
- The set pulse reaches the n device through two nx_inv_1 stages and the reset pulse reaches the p device through one. With these sizes the two paths match to within about 2 ps at every corner, well inside the 10 ps duty budget.
- In bypass, a second pair of muxes puts the selected clock polarity on both gates, so `z` becomes an ordinary inverter and both clock edges take the same path.

## Results

Run with `signoff sim signoff/narix.toml edge_combiner --corner CORNER --samples 0` (commit af61df5, schematic). The 200 ps pulses are 2.5 ns apart at 200 MHz and come through nx_inv_2 stages. `clk` comes through an nx_inv_4 and the selects through nx_inv_1 stages. `out` drives the select bank's first stages and pulse taps with their wire estimates, as in the core.

| Corner | t_set (ps) | t_reset (ps) | duty_norm (%) | duty_inv (%) | duty_bypass (%) |
|---|---|---|---|---|---|
| typ | 186.6 | 186.1 | 49.99 | 49.97 | 50.16 |
| slow | 264.7 | 267.1 | 50.05 | 50.03 | 50.45 |
| fast | 131.6 | 132.9 | 50.03 | 50.02 | 50.22 |

With stand-in loads (10 fF and an nx_inv_1 on `out`) the blocks bench of the `.ci/run` of 5a056c2 gave t_set and t_reset of 182.2 and 181.5 ps at typical, 258.7 and 260.2 ps at slow and 128.4 and 129.5 ps at fast. In the first cut (commit 1e7b85b) `out` drove the coarse line's nx_inv_4, and t_set and t_reset were 187.0 and 186.3 ps at typical, 265.0 and 267.1 ps at slow, and 131.9 and 133.3 ps at fast, with `duty_norm` and `duty_inv` of 49.99 and 49.97%, 50.04 and 50.03%, and 50.03 and 50.01%. `duty_bypass` was the same as now.

## Limits

- In bypass the duty error includes the clock driver of the testbench and is 8 ps at typical and 22 ps at slow. At 400 MHz, where bypass is used, 22 ps is 0.9% of the period.
- The set and reset paths are matched by sizing, not by structure. Mismatch between them was not simulated.
