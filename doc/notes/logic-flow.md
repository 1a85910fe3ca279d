# Logic flow

The `flow` bench takes `narix_ctrl` (every file under rtl/) through the stock OpenROAD flow for ihp-sg13g2 and
reads timing, routing and power from the final database. `python3 -m narix.flow` (also `make flow`) copies
flow/ and rtl/ into build/flow/design, runs the flow there with `NUM_CORES` threads (4 unless set), and then
runs OpenSTA once at each corner and a gate-level Icarus run for the activity. It prints one figure a line. The
rows `flow_violations`, `flow_setup_slack`, `flow_hold_slack` and `flow_power` read the first four.

| Figure | Source |
|---|---|
| `route_violations` | last DRC count of the detailed router (5_2_route.log), which must agree with 5_route_drc.rpt, plus the signal nets of 6_final.odb with two or more pins and no wire |
| `setup_slack_ns` | worst of the setup slack at slow, at fast, and the clock-tree bound below |
| `hold_slack_ns` | worst of the hold slack at slow and at fast |
| `power_mw` | total power at typical with the activity of the gate-level run |

Slack comes from `openroad` on 6_final.odb with one Liberty corner loaded, the flow's extracted 6_final.spef
and flow/narix_ctrl.sdc with its derate (flow/timing.tcl). Power uses the typical Liberty
(`sg13g2_stdcell_typ_1p20V_25C.lib`) with clocks of 50 MHz on `clk_div` and 100 MHz on `pclk`, the same SPEF,
and the VCD of flow/tb_power.v read with `read_vcd -scope tb_power/dut` (flow/power.tcl). A missing file or
report, a count that does not parse or a testbench that leaves tracking stops the bench with an error.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | defines `SYNTHESIS`, so `narix_clock_gate` maps to `sg13g2_lgcp_1` |
| `ABC_CLOCK_PERIOD_IN_PS` | 10000 | the platform would take the first period in the SDC (2.5 ns of the virtual clock) |
| `CORNERS` | slow fast | the flow repairs one corner unless both are named |
| `HOLD_SLACK_MARGIN` | 0.05 ns | |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 55%, 0.70 | a smaller die shortens the clock tree |
| `MAKE_TRACKS` | 0.48 by 0.42 um on Metal1 to Metal5 | the platform's tracks miss the cell grid |
| `FASTROUTE_TCL` | layer adjustment 0.3 | |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 150 um | the Liberty fanout limit of 8 binds the tree |
| `CTS_BUF_LIST` | buf_4, buf_8 | left to itself the tree builder takes buf_16 everywhere (0.89 mW of clock buffers) |
| `SKIP_CTS_REPAIR_TIMING` | 1 | |
| `POST_CTS_TCL` | flow/post_cts.tcl | sets `::clock_tree_built`, reads the SDC from `NARIX_SDC`, repairs timing and legalises |
| `FILL_CELLS` | fill 1, 2, 4 and 8 | no decap cells |

## Constraints

`ref` is a virtual 2.5 ns clock, the receiver clock at 400 MHz that clocks div4 and the detector's retiming
flop. `clk_div` is created on its port at 10 ns with a source latency of 0.23 ns (early) to 0.44 ns (late),
which is div4 with its own clock buffer from `clk` to `clk_div` at fast and at slow. The tree's insertion is
added on top once it is built. The detector's outputs are launched from the falling `ref` edge with an input
delay of 0.14 to 0.27 ns, the retiming flop's clock to output at fast and at slow. Setup therefore has half a
`ref` period plus the `clk_div` insertion less the clock to output, and hold has the clock to output less the
insertion past half a period. Because one SDC serves both corners, the hold check pairs the fast clock to output
with the slow divider.

| Ports | Constraint |
|---|---|
| `pd_late`, `overrun` | input delay 0.14 to 0.27 ns after the falling `ref` edge |
| `count`, `invert`, `bypass`, `coarse_sel`, `fine_sel`, `run` | output delay 0.2 ns (bank flop setup and route) to `ref`, multicycle 2 for setup and 1 for hold, so the codes have two `ref` periods after the `clk_div` edge |
| `locked` | output delay 5 ns to `clk_div` |
| APB inputs and outputs | 1.5 ns to `pclk` (5 ns, 200 MHz) |
| `rst_n`, `presetn` | false paths, released through synchronisers |
| `pclk` against `ref` and `clk_div` | asynchronous groups, every crossing has a synchroniser or a toggle handshake |
| every path | `set_timing_derate -early 0.95 -late 1.05` |

The two latencies come from flow/div4_latency.sp and flow/bbpd_clock_to_output.sp, copies of the div4 and bbpd
benches with their own measurements, run on the schematics at commit 1ecc09c with
`signoff sim flow/latency.toml div4_latency --corner CORNER` and the same for `bbpd_clock_to_output`:

| Corner | div4, `clk` to `clk_div` | Retiming flop, falling `clk` to `late` |
|---|---|---|
| slow | 0.433 ns | 0.270 ns |
| typ | 0.309 ns | 0.195 ns |
| fast | 0.228 ns | 0.143 ns |

The bench bounds the insertion of the `clk_div` tree at slow to 1.0 ns, the insertion at which the review of the
plan found 0.45 ns of hold margin on `pd_late` at 400 MHz. It prints the insertion and takes the limit less the
insertion into `setup_slack_ns`. The insertion is the max network latency of `report_clock_latency` less the
source latency, because OpenSTA's network line already holds the source latency (doc/notes/clk-div-gate-insertion.md).

## Activity

flow/tb_power.v drives only the ports and the register map. It resets both sides, writes FORCE (count 2,
coarse 10, fine 16) and CTRL.load_track, and then dumps 2,000 `clk_div` edges of tracking against a bang-bang
plant. The plant counts the delay in fine steps (13 fine steps to a coarse step, 7 coarse steps to a count step,
the TRACK reset values) and drifts its target 20 fine steps each way in a triangle, one step every 25 edges, so
tracking carries between fine and coarse. STATUS is read every 100 edges, and at every read the codes on the
ports must lie within 8 fine steps (the largest tracking step) of the target. The kit's cell models are
compiled without their specify blocks, because Icarus cannot elaborate them, so the run has no delays.

## Results

The run below is `python3 -m narix.flow` (4 threads, the default) on the merged RTL of commit dad2011 with the flow
settings above. Every figure comes from the routed flow. A run with 6 threads gave the same figures, and so did the
flow bench of the `.ci/run` of 5a056c2, which took 18.7 minutes of wall time and 36.6 minutes of CPU beside the
other jobs.

| Figure | Value |
|---|---|
| Routing violations (DRC and unrouted nets) | 0 |
| Setup slack, slow and fast | +0.557 ns, +0.940 ns |
| Hold slack, slow and fast | +0.259 ns, +0.108 ns |
| `clk_div` tree insertion at slow | 0.958 ns (bound 1.0 ns) |
| `setup_slack_ns`, the worst of the three margins | +0.042 ns |
| Power at typical, `clk_div` 50 MHz and `pclk` 100 MHz | 1.362 mW |
| by group: sequential, combinational, clock | 0.534, 0.474, 0.354 mW |
| by domain: `clk_div`, `pclk` | 1.068, 0.293 mW |
| Flops, cells (without fill and taps) | 421, 5,426 |
| Reads with the codes within 8 fine steps of the target, and with STATUS.locked | 20 of 20, 20 of 20 |
| Flow run time, four threads, run alone | 11.6 minutes of wall time, 36.3 minutes of CPU |

The rows `flow_violations`, `flow_setup_slack` and `flow_hold_slack` are met. `flow_power` is a stretch row and
is missed: 1.36 mW against 0.6 mW. The logic is under its ceiling of 1.6 mW, and with the core's 1.18 mW the
total-power goal reads 2.54 mW against 3 mW.

How the figures moved on the way, each from one run of the bench:

| RTL and settings | Setup slack at slow | Insertion at slow | Power |
|---|---|---|---|
| commit f0f0d9a (before), 40%, tree from buf_16 | −9.754 ns | 0.68 ns | 4.42 mW |
| shallow next state, gated register clock, snapshot on read; 40%, buf_16 | −0.648 ns (`prdata`) | 0.93 ns | 2.22 mW |
| the same, tree from buf_2 and buf_4, `prdata` from a flop | +0.314 ns | 1.13 ns | 1.66 mW |
| the same at 55% and 150 um | +0.311 ns | 1.04 ns | 1.59 mW |
| clock gates on the `clk_div` registers that tracking leaves alone, tree from buf_4 and buf_8 | +0.557 ns | 0.96 ns | 1.36 mW |

The insertions in this table are the corrected ones (network less source latency). The power of the gated RTL on
the buf_2 and buf_4 tree at 40% was 1.23 mW, but with 1.70 ns of insertion as then read (1.26 ns corrected).

## Failures found

The failures below were met on the way to the run above.

- Setup at slow misses by 9.75 ns. Every failing path starts at `pd_late`, and the worst ends at `locked` through
  the lock detect. The paths into `coarse_sel` miss by 7.3 ns at slow and 2.3 ns at fast. The RTL must compute
  both candidate next states from registered values and apply `pd_late` at the last 2:1 select, with the lock
  detect decided one update later (design review, finding 23).
- The `clk_div` tree (291 sinks) read 1.12 ns of insertion at slow, over the 1.0 ns bound. That reading held
  the source latency twice (0.68 ns corrected). On the reworked RTL with a tree of buf_2 and buf_4 the corrected
  insertion reached 1.13 ns, and a smaller die and buf_4 and buf_8 brought it to 0.96 ns
  (doc/notes/clk-div-gate-insertion.md).
- Power is 4.42 mW against 0.6 mW (stretch) and a ceiling of 1.6 mW. The clock group alone is 1.45 mW, and the
  `pclk` domain takes 1.71 mW at 100 MHz because its 162 flops are clocked at every cycle. The register clock
  must be gated, with the snapshot sent only on a read.
- Timing repair in floorplan, global routing and after the tree cannot recover the `pd_late` paths, and it takes
  most of the run time (10 minutes of global routing and 8 of the tree step, against 11 of detailed routing).
- The fastest hold paths are the second stages of the synchronisers at fast (+0.09 ns in the first run), with the
  0.05 ns margin of the flow's hold repair.
- Combinational read data missed the 200 MHz `pclk` by 0.65 ns at slow, from `command_channel.request` through
  the park decode and the snapshot select to `prdata`. `prdata` now leaves a flop, one wait state on every read.
- The tree builder took buf_16 for every clock buffer, 0.89 mW of the 2.22 mW. The buffer list now holds buf_4
  and buf_8.

## Not done

- The activity run has no cell delays, so glitch power is not in the figure.
- The hold check of `pd_late` takes the fast clock to output against the slow divider latency, which is
  pessimistic. Per-corner values would need a second SDC.
- OpenROAD ran with `-threads 2` but used up to 2.5 cores in the tree and global routing steps, so our runs were
  held to two cores with `taskset`. CI gives the bench 4 threads by default.
