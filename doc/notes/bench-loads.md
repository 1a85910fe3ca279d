# Block bench loads

Every block bench loads each output with the cells that hang on the same net in spice/narix_core.sp, or in
benches/loop/harness.sp for the ports that leave the core, with the same fan-out. The wire of the net is a `cw_`
capacitor named after the core's net, with the value of doc/floorplan.md (0.2 fF/µm of the route given there).
A load cell whose other inputs the bench does not drive has them tied to the level they hold while the core runs,
and where a load cell's output sets its input capacitance (an inverter stage), the cells behind it are copied
too. Loads sit on their own supply wherever the bench measures the block's power.

## Loads

| Bench | Output | Load | Net of `narix_core` |
|---|---|---|---|
| rx_buffer | `fe` | `bbpd` (clock of nx_pd_sample, `fb` low), settle gate nx_nor2_1 (`sleep` low) with its two sg13g2_dfrbpq_1 settle flops, 9.2 fF | `fe` |
| rx_buffer | `clk` | start and overrun sg13g2_dfrbpq_1 clocks of cell A, the combiner's nx_inv_1 into nx_inv_1, div4's nx_inv_1 into nx_inv_2, 15.2 fF | `clk` |
| rx_buffer | `clk_b` | start and overrun sg13g2_dfrbpq_1 clocks of cell B, 9.2 fF | `clk_b` |
| ccdc, ccdc_overrun | `done` | `edge_combiner` on `set_a` (both swap muxes), its other inputs low, 2.4 fF | `done_a` |
| ccdc, ccdc_overrun | `overrun` | `overrun_window` on `flag_a` (sg13g2_or2_1), strobe and park low, 18.6 fF | `overrun_a` |
| edge_combiner | `out` | select bank input: `settle_1` (nx_inv_2), then `settle_2` (nx_inv_2), `settle_3`, `delay_1` to `delay_6` (nx_inv_1) and both pulse nx_nor2_1, with the bank's wire estimates, 13.0 fF | `ccdu_out` |
| code_bank | `q0` to `q5` | one nx_ccdc_latch in each cell (open, cells idle) with its nx_ccdc_xnor compare, two on `q1`, 12.0 fF each | `q0` to `q5` |
| code_bank | `qinv`, `qbyp` | `edge_combiner` (three and two nx_comb_mux2 selects), 10.2 fF each | `qinv`, `qbyp` |
| coarse_line | `out` | `out_driver` (nx_inv_2 into nx_inv_8), 0.8 fF | `coarse_out` |
| bbpd, flow/bbpd_clock_to_output.sp | `late` | logic pin sg13g2_buf_1, 17.8 fF | `pd_late` |
| div4, flow/div4_latency.sp | `clk_div` | logic clock pin sg13g2_buf_4, 2.8 fF | `clk_div` |
| div4, flow/div4_latency.sp | `clk_div_b` | `code_bank` (eight nx_tspc_dffk clocks) and `overrun_window` (nx_inv_1 and sg13g2_dfrbpq_1 clocks), 14.4 fF | `clk_div_b` |
| overrun | `ccdu_out` | as in the edge_combiner bench, 13.0 fF | `ccdu_out` |
| overrun | `fe` | `bbpd` (`fb` low) and the settle gate nx_nor2_1, 9.2 fF | `fe` |
| overrun | `clk_div`, `overrun` | logic pins sg13g2_buf_4 and sg13g2_buf_1, 2.8 and 1.6 fF | `clk_div`, `overrun` |
| overrun | nets between its blocks | the core's own blocks, and the wire of each net: `clk` 15.2, `clk_b` 9.2, `done_a` 2.4, `done_b` 6.6, `overrun_a` 18.6, `overrun_b` 14.6, `q0` to `q5` 12.0, `qinv` and `qbyp` 10.2, `clk_div_b` 14.4 fF | same names |

The code_bank bench also takes its strobe as the core's `clk_div_b`: through div4's output pair (an nx_inv_2 and
an nx_inv_4), with the overrun window's strobe input and 14.4 fF on the net.

The single-cell benches stand for cell A. Cell B's `done_b` carries 4.2 fF more wire than `done_a`, and its
`overrun_b` 4.0 fF less than `overrun_a`. No bench covers that difference apart from the overrun and duty benches,
which run both cells.

The ports that leave the core carry only their wire inside the core. The harness gives the logic's pins no wire of
their own, so the benches give them none either. The earlier benches gave `clk_div` 20 fF and `pd_late` 5 fF of
wire toward the logic.

## Whole-core benches

| Bench | Loads |
|---|---|
| standby | an instance of `narix_core` with the harness's port loads (rx_tree_root, sg13g2_buf_4 on `clk_div`, sg13g2_buf_1 on `pd_late` and `overrun`) |
| clk_pattern | the harness itself |
| duty | an instance of `narix_core` with the harness's port loads (rx_tree_leaf, the data receiver copy on the pad, sg13g2_buf_4 on `clk_div`, sg13g2_buf_1 on `pd_late` and `overrun`) |

The duty bench assembled the core's blocks itself until it became an instance of the core. It had an nx_inv_2 and
5 fF on `fe` in place of the detector clock input and the settle gate (9.2 fF in the core), an nx_inv_2 on `fb` in
place of `bbpd`, one nx_inv_1 on `clk` in place of div4, an sg13g2_or2_1 in place of the overrun window, no `cw_`
capacitors between blocks, and a bank strobe from a source through an nx_inv_4. Its strobe now comes from div4 on
`clk_div_b` (doc/notes/duty-bench.md).

The benches in benches/behav and benches/cosim are behavioural models and their checks, with no transistor
output to load.

## Figures at typical

Before: the CI run of commit 5a056c2 (blocks, ccdc, bbpd and overrun benches) or
`signoff sim signoff/narix.toml BENCH --corner typ --samples 0` on the same sources (code_bank, div4, ccdc_overrun
and the flow decks). After: the same command on commit af61df5. All are schematic runs with the extracted fine
line. The code_bank figure after is from commit 14d9a0b, which also gives the bench its strobe net.

| Bench | Figure | Before | After |
|---|---|---|---|
| rx_buffer | `t_fe` | 96.0 ps | 114.9 ps |
| rx_buffer | `t_clk`, `t_clk_fall` | 135.6, 146.0 ps | 166.4, 178.6 ps |
| rx_buffer | `t_clkb` | 135.2 ps | 171.8 ps |
| rx_buffer | `skew_clk` | 0.4 ps | -5.3 ps |
| rx_buffer | `duty_clk` | 50.23% | 50.29% |
| rx_buffer | `p_200` | 22.7 µW | 31.1 µW |
| rx_buffer | `gated_edges`, `min_pulse` | 0, 2.490 ns | 0, 2.485 ns |
| ccdc | `t0`, `tr` | 877.1, 458.7 ps | 883.0, 458.7 ps |
| ccdc | `d_1`, `d_63` | 1.3358, 29.7773 ns | 1.3417, 29.7837 ns |
| ccdc | `width`, `miscounted_codes` | 410.9 ps, 0 | 410.5 ps, 0 |
| ccdc_overrun | `overrun_hi`, `overrun_lo` | 1.000, 0.0006 | 1.000, 0.0004 |
| edge_combiner | `t_set`, `t_reset` | 182.2, 181.5 ps | 186.6, 186.1 ps |
| edge_combiner | `t_set_inv`, `t_reset_inv` | 184.2, 182.5 ps | 188.6, 187.2 ps |
| edge_combiner | `t_bypass_rise`, `t_bypass_fall` | 294.1, 301.1 ps | 299.2, 306.1 ps |
| edge_combiner | `t_bypass_inv_rise`, `t_bypass_inv_fall` | 273.6, 281.2 ps | 278.6, 286.3 ps |
| edge_combiner | `duty_norm`, `duty_inv`, `duty_bypass` | 49.98, 49.97, 50.16% | 49.99, 49.97, 50.16% |
| code_bank | `t_cq`, `q_ok` | 206.3 ps, 1 | 321.3 ps, 1 |
| coarse_line | `r_0`, `r_31` | 86.7 ps, 3.5004 ns | 88.4 ps, 3.5020 ns |
| coarse_line | `step_min`, `step_max`, `range` | 104.5, 114.1 ps, 3.4137 ns | 104.3, 114.2 ps, 3.4136 ns |
| bbpd | `offset`, `offset_after_late`, `offset_after_early` | 1.05, 7.46, -4.49 ps | 1.05, 7.46, -4.49 ps |
| bbpd | `late_off_rail_pct` | 0.00017% | 0.00017% |
| div4 | `duty_400`, `duty_50`, `duty_25`, `reset_ok` | 50.15, 50.02, 50.01%, 1 | 50.14, 50.02, 50.01%, 1 |
| overrun | missed and false edges, windows high and low | 0, 0, 3, 3 | 0, 0, 3, 3 |

The receiver moves most. Its `clk` now drives two kit flop clocks, two inverters and 15.2 fF where it drove three
inverters and 10 fF, and `clk_b` two flop clocks and 9.2 fF where it drove one nx_inv_2 and 3 fF. `clk_b` now
lags `clk` by 5.3 ps at typical, 11.0 ps at slow and 2.7 ps at fast, inside the 20 ps that the cells can take as
duty error (doc/notes/rx-clock-skew.md). The combiner and the coarse line move by a few picoseconds at every code,
so the model's offsets move and its steps do not. The detector's decisions do not depend on the load of `late`.
The code bank's clock to output grows by 115 ps at typical, well inside the two reference periods it has.

## Other corners

The same command at slow and fast on commit af61df5 (14d9a0b for code_bank):

| Bench | slow | fast |
|---|---|---|
| rx_buffer `skew_clk` | -11.0 ps | -2.7 ps |
| ccdc `miscounted_codes` (row `ccdc_count_corners`) | 0 | 0 |
| ccdc_overrun `overrun_hi`, `overrun_lo` | 1.000, 0.0003 | 1.000, 0.0004 |
| bbpd `late_off_rail_pct` (row `bbpd_rail`) | 0.00088% | 0.000013% |
| overrun missed and false edges (rows `overrun_window`, `overrun_false`) | 0, 0 | not measured |
| code_bank `t_cq`, `q_ok` | 374 ps, 1 | none, 0 |
| div4 `duty_400`, `reset_ok` | 50.14%, 1 | 50.08%, 1 |

Two benches miss at fast. The code bank no longer takes a rising bit when its strobe carries the `clk_div_b` wire,
so the overrun bench never reaches count 11 and sees no window with an overrun
(doc/notes/code-bank-strobe-edge.md). The same wire on `clk_div_b` in spice/narix_core.sp will reach every core
run at fast. div4 now drives `clk_div_b` with an nx_inv_8, and both benches meet their rows at fast again
(doc/notes/code-bank-strobe-edge.md). Mismatch samples were not run.

## Model tables

tests/cases/make_model_cases.py has no corner option and runs four simulations at a time, so it was fed through
its `--runs` option. Every bench it reads was run at the typical corner at 25, 55 and -5 C (bbpd at 25 C alone)
on commit af61df5, two at a time, with the commands it issues itself. It wrote model_typ.json with three
temperatures and then stopped at the slow corner for want of runs, as expected. The fine line, output driver and
select bank figures it read agree to the last digit with the committed model_typ.json, and the file it wrote was
not kept.

## Flow latency decks

`signoff sim flow/latency.toml DECK --corner CORNER --samples 0`, before on 5a056c2 and after on af61df5:

| Corner | div4 `latency` before | after | Retiming flop, worst of `clock_to_late` and `clock_to_late_b`, before | after |
|---|---|---|---|---|
| slow | 0.433 ns | 0.407 ns | 0.270 ns | 0.342 ns |
| typ | 0.309 ns | 0.291 ns | 0.196 ns | 0.248 ns |
| fast | 0.228 ns | 0.215 ns | 0.148 ns | 0.189 ns |

The lighter `clk_div` (2.8 fF in place of 20 fF) shortens div4's latency, and the heavier `pd_late` (17.8 fF in
place of 5 fF) lengthens the retiming flop's clock to output. flow/narix_ctrl.sdc still holds 0.23 and 0.44 ns for
the `clk_div` latency and 0.14 to 0.27 ns for the input delay of `pd_late` and `overrun`. By these figures a
`pd_late` path at slow loses about 0.10 ns of setup (0.072 ns more input delay and 0.033 ns less capture
latency), against the 0.042 ns worst setup slack of the last CI run, and gains about 0.05 ns of hold at fast.
