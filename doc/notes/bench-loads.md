# Block bench loads

Every block bench loads each output with the cells that hang on the same net in spice/narix_core.sp, or in
benches/loop/harness.sp for the ports that leave the core, with the same fan-out, and drives each input from the
stage that drives that net in the core. The wire of the net is a `cw_` capacitor named after the core's net, with
the value of doc/floorplan.md (0.2 fF/µm of the route given there). Some blocks carry the wire of a net inside
their own netlist (`fe` in rx_buffer, `fb` in pd_buffer, `fine_in` and `coarse_in` in select_bank). A bench that
holds such a block adds no capacitor on that net, and a bench that stands in for the block adds it.
A load cell whose other inputs the bench does not drive has them tied to the level they hold while the core runs,
and where a load cell's output sets its input capacitance (an inverter stage), the cells behind it are copied
too. Loads and drivers sit on their own supply wherever the bench measures the block's power.

## Loads

| Bench | Output | Load | Net of `narix_core` |
|---|---|---|---|
| rx_buffer | `fe` | detector buffer (`fb` low) with `bbpd` behind it and 5 fF on `pd_clk` and `pd_fb`, and the core's standby gates on `settle_ref` (4 fF): the park inverter, the settle gate nx_nor2_1, its two sg13g2_dfrbpq_1 settle flops, the sleep NAND and its inverter, whose `sleep` stops the detector buffer's gated stages as in the core | `fe` |
| rx_buffer | `clk` | start and overrun sg13g2_dfrbpq_1 clocks of cell A, the combiner's nx_inv_1 into nx_inv_1, div4's nx_inv_1 into nx_inv_2, 15.2 fF | `clk` |
| rx_buffer | `clk_b` | start and overrun sg13g2_dfrbpq_1 clocks of cell B, 9.2 fF | `clk_b` |
| ccdc, ccdc_overrun | `done` | `edge_combiner` on `set_a` (both swap muxes), its other inputs low, 2.4 fF | `done_a` |
| ccdc, ccdc_overrun | `overrun` | `overrun_window` on `flag_a` (sg13g2_or2_1), strobe and park low, 18.6 fF | `overrun_a` |
| edge_combiner | `out` | select bank input: `settle_1` (nx_inv_2), then `settle_2` (nx_inv_2), `settle_3`, `delay_1` to `delay_6` (nx_inv_1) and both pulse nx_nor2_1, with the bank's wire estimates, 13.0 fF | `ccdu_out` |
| code_bank | `q0` to `q5` | one nx_ccdc_latch in each cell (open, cells idle) with its nx_ccdc_xnor compare, two on `q1`, 12.0 fF each | `q0` to `q5` |
| code_bank | `qinv`, `qbyp` | `edge_combiner` (three and two nx_comb_mux2 selects), 10.2 fF each | `qinv`, `qbyp` |
| coarse_line | `out` | `out_driver` (nx_inv_2 into nx_inv_8), 0.8 fF | `coarse_out` |
| bbpd, flow/bbpd_clock_to_output.sp | `late` | logic pin sg13g2_buf_1, 17.8 fF | `pd_late` |
| pd_buffer | `pd_clk`, `pd_fb` | `bbpd`, 5 fF each | `pd_clk`, `pd_fb` |
| pd_buffer | `settle` | settle gate nx_nor2_1 (`sleep` low) | `settle_ref` |
| out_driver | `clk_out` | the whole receiver tree (benches/rx_tree.sp) and `tree_replica`, 5.4 fF | `clk_out` |
| out_driver | `fb` | detector buffer with `bbpd` behind it, 5 fF on `pd_clk` and `pd_fb` | `fb` |
| select_bank | `fine_in`, `coarse_in`, `qf*`, `qc*` | `fine_line` and `coarse_line` (wire inside the bank) | same names |
| select_bank | `clk_out`, behind the lines and `out_driver` | rx_tree_root and `tree_replica`, 5.4 fF. `fb` ends in the detector buffer with `bbpd`, 5 fF on `pd_clk` and `pd_fb` | `clk_out`, `fb` |
| fine | `fine_out` | the coarse line input stages (nx_inv_2 into nx_inv_4), `coarse_line` and `out_driver`, 3.8 fF | `fine_out` |
| fine | `clk_out` | rx_tree_root and `tree_replica`, 5.4 fF | `clk_out` |
| fine | `fb` | detector buffer with `bbpd` behind it, 5 fF on `pd_clk` and `pd_fb`, sg13g2_buf_1 and 17.8 fF on `pd_late` | `fb` |
| div4, flow/div4_latency.sp | `clk_div` | logic clock pin sg13g2_buf_4, 2.8 fF | `clk_div` |
| div4, flow/div4_latency.sp | `clk_div_b` | `code_bank` (eight nx_tspc_dffk clocks) and `overrun_window` (nx_inv_1 and sg13g2_dfrbpq_1 clocks), 14.4 fF | `clk_div_b` |
| overrun | `ccdu_out` | as in the edge_combiner bench, 13.0 fF | `ccdu_out` |
| overrun | `fe` | detector buffer (`fb` low) with `bbpd` behind it and 5 fF on `pd_clk` and `pd_fb`, the settle gate nx_nor2_1 on `settle_ref`, 4 fF | `fe` |
| overrun | `clk_div`, `overrun` | logic pins sg13g2_buf_4 and sg13g2_buf_1, 2.8 and 1.6 fF | `clk_div`, `overrun` |
| overrun | nets between its blocks | the core's own blocks, and the wire of each net: `clk` 15.2, `clk_b` 9.2, `done_a` 2.4, `done_b` 6.6, `overrun_a` 18.6, `overrun_b` 14.6, `q0` to `q5` 12.0, `qinv` and `qbyp` 10.2, `clk_div_b` 14.4 fF | same names |
| code_step harness | `fe` | detector buffer with `bbpd` behind it, `fb` from the replica, 5 fF on `pd_clk` and `pd_fb`, 4 fF on `settle_ref` | `fe` |

`fe` carries only the detector buffer's first stage, an nx_inv_2 like a lane's data receiver, and the 5 fF inside
rx_buffer. The receiver's standby stage takes `fe_n` from that first stage, so a bench that holds rx_buffer must
hold the detector buffer too, or the standby gate has no clock.

The code_bank bench also takes its strobe as the core's `clk_div_b`: through div4's output pair (an nx_inv_2 and
an nx_inv_4), with the overrun window's strobe input and 14.4 fF on the net.

The single-cell benches stand for cell A. Cell B's `done_b` carries 4.2 fF more wire than `done_a`, and its
`overrun_b` 4.0 fF less than `overrun_a`. No bench covers that difference apart from the overrun and duty benches,
which run both cells.

The ports that leave the core carry only their wire inside the core. The harness gives the logic's pins no wire of
their own, so the benches give them none either. The earlier benches gave `clk_div` 20 fF and `pd_late` 5 fF of
wire toward the logic.

## Drives

A bench input that a block of the core drives is driven by a copy of that block's output stage, fed from a pulse
source, or by the block itself.

| Bench | Input | Driven by | Net of `narix_core` |
|---|---|---|---|
| coarse_line | `in` | the select bank's coarse line input (nx_inv_2 into nx_inv_4), 0.6 fF on `coarse_in_n` and 5.6 fF on `in` | `coarse_in` |
| fine | `fine_in` | the select bank's settling stages 19 and 20 (nx_inv_1 into nx_inv_2), 0.6 and 1.0 fF | `fine_in` |
| fine | `fe` | a pulse through an nx_inv_2, 5 fF, with the receiver's standby stage (nx_inv_1, its latch and NAND) on `fe_n` and the settle gate on `settle_ref` (4 fF) | `fe` |
| bbpd | `clk`, `d` | the two halves of the detector buffer, 5 fF each. `fe` comes from rx_buffer behind the harness's bump (50 Ω, 100 ps edges, 200 fF), `fb` from `tree_replica` behind `out_driver` with 5.4 fF on `clk_out` | `pd_clk`, `pd_fb` |
| pd_buffer | `fe`, `fb` | rx_buffer behind the bump with the data receiver copy on the pad, and `tree_replica` behind `out_driver` with rx_tree_leaf on `clk_out` | `fe`, `fb` |
| out_driver | `in` | the return NAND of coarse cell 0, with cell 1 behind it and 3 fF on `forward1`, and 0.8 fF on `in` | `coarse_out` |
| out_driver, select_bank | `fe` | a pulse through an nx_inv_2 | `fe` |
| select_bank | `comb_out` | the combiner's output stage (nx_inv_1 into nx_inv_4), 13.0 fF | `ccdu_out` |
| select_bank | `cs*`, `fs*`, `ready` | sg13g2_dfrbpq_1 for `ready`, `cs10` and `fs2` to `fs13`, sg13g2_tiehi and sg13g2_tielo for the selects that hold, with the routes of the core (22.0 fF on `cs*` and `ready`, 13.6 and 18.6 fF on even and odd `fs*`) | same names |

In the bbpd bench `fe` and `fb` reach the buffer through different stages, so the bench first measures how much
later the `fb` side arrives and moves the `fb` source ahead by that much. Its skews are therefore taken between
`fe` and `fb` at the buffer's inputs, and `offset` and the two flips include the buffer. The receiver tree is left
off `clk_out` in that bench, because behind the replica's three buffer stages it moved the `fb` edge by less than
0.1 ps.

## Where benches still differ from the core

- pd_buffer: `settle` carries no wire (4 fF in the core), `clk` carries an nx_inv_2, two nx_inv_1 and 10 fF, and
  `clk_b` an nx_inv_2 and 3 fF, where the core has the loads of the rx_buffer bench. `clk_out` has no `cw_clk_out`.
- code_step harness: `fb` carries 1.2 fF on top of the 5 fF inside pd_buffer, and `settle_ref` has no settle gate.
- out_driver and select_bank: `fe` has no wire, `fe_n` and `settle_ref` carry no load, and the detector's `late`
  is left open.

## Whole-core benches

| Bench | Loads |
|---|---|
| standby, standby_wake | an instance of `narix_core` with the harness's port loads (rx_tree_root, sg13g2_buf_4 on `clk_div`, sg13g2_buf_1 on `pd_late` and `overrun`) |
| clk_pattern | the harness itself |
| duty | an instance of `narix_core` with the harness's port loads (rx_tree_leaf, the data receiver copy on the pad, sg13g2_buf_4 on `clk_div`, sg13g2_buf_1 on `pd_late` and `overrun`) |

The duty bench assembled the core's blocks itself until it became an instance of the core. It had an nx_inv_2 and
5 fF on `fe` in place of the detector clock input and the settle gate (9.2 fF in the core at the time), an nx_inv_2 on `fb` in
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

## Detector buffer and coarse line input

The bbpd bench now drives the sampler through both halves of the detector buffer, the fine bench ends `fb` in the
buffer and the detector, and the coarse_line bench drives `in` through the select bank's coarse line input with the
wire of `coarse_in`. All runs are on the sources of commit 929d07f with the detector buffer, rx_buffer and replica
of the same tree (lane buffer sg13g2_buf_16). Before is the bench of 929d07f, after is the new bench. bbpd and
coarse_line are schematic runs, fine is a run of the extracted fine line.

- bbpd: `signoff sim signoff/narix.toml bbpd --corner CORNER --out DIR`, before and after.
- coarse_line: the same command with `coarse_line` for after. Before is the deck that signoff wrote for after, with
  the source and driver of 929d07f put back, run with `ngspice -b` on the same corner header.
- fine: `signoff sim signoff/fine_line.toml fine --corner CORNER --out DIR`, and before at slow and fast by hand in
  the same way as coarse_line.

| bbpd figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| `offset` (ps) | 1.05 | 1.52 | 0.51 | 3.71 | 1.29 | -0.51 |
| `offset_after_late` (ps) | 7.46 | 7.70 | 9.57 | 12.54 | 5.98 | 4.18 |
| `offset_after_early` (ps) | -4.49 | -3.79 | -5.90 | -2.38 | -3.55 | -5.27 |
| `late_at_early`, `late_at_late` | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| `late_off_rail_pct` (%) | 0.00017 | 0.000083 | 0.00088 | 0.0045 | 0.000013 | 0.000014 |
| `p_200` (µW) | 3.81 | 3.78 | 3.39 | 3.36 | 4.38 | 4.33 |
| `rise_fe`, `rise_fb` (ps, 20 to 80%) | | 31.6, 29.6 | | 43.4, 36.8 | | 23.4, 25.3 |

The skews are now taken between `fe` and `fb` at the buffer's inputs, so the flips include the buffer. They move by
0.5 ps at typical, 3.2 ps at slow and -1.8 ps at fast, and the band between the two flips stays within 0.6 ps of
its old width (11.5, 14.9 and 9.5 ps). At slow `fe` rises 6.6 ps more slowly than `fb`, so the first stage of the
`fe` half takes longer and the flips move toward a late `fb`. `p_200` still holds the sampler and its retiming flop
alone. The model reads `offset` and both flips from this bench, so its detector will include the buffer once its
tables are made again.

The same bench with the replica's earlier buf_4 lane buffer, where `fb` rose in 83.7 ps, gave an `offset` of
-29.2 ps at typical and flips at -23.3 and -34.5 ps. The bench therefore shows an edge-rate mismatch between the
two inputs directly, and its sense rows would fail once that mismatch passes about 40 ps.

| coarse_line figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| `r_0` (ps) | 88.4 | 91.6 | 123.8 | 129.1 | 65.2 | 68.5 |
| `r_31` (ns) | 3.5020 | 3.5054 | 4.9006 | 4.9057 | 2.5804 | 2.5837 |
| `step_min`, `step_max` (ps) | 104.3, 114.2 | 104.4, 114.6 | 147.8, 158.1 | 147.2, 158.0 | 78.5, 82.8 | 78.3, 82.9 |
| `range` (ns) | 3.4136 | 3.4138 | 4.7769 | 4.7766 | 2.5152 | 2.5152 |
| `p_200` (µW) | 149.9 | 149.8 | 133.1 | 133.0 | 169.7 | 169.5 |

The input stages and the 5.6 fF on `coarse_in` add 3 to 5 ps to `r_0` and move no step by more than 0.6 ps. The largest rising
step moves from 27 to 28 to 23 to 24 at typical, from 13 to 14 to 3 to 4 at slow and from 5 to 6 to 9 to 10 at fast.
The steps that the fine bench measures (27 to 28, 13 to 14 and 9 to 10) stay within 0.7% of the largest.

The fine bench reads `range_per_coarse_step` 2.1856, 2.1493 and 2.3269 before and 2.1858, 2.1495 and 2.3269 after at
typical, slow and fast. The new loads lie at least two stages behind the last node that the bench measures, so
the figure moves by less than 0.01%.
