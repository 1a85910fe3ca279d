# Clock gates on clk_div

While tracking, most `clk_div` flops of `narix_ctrl` hold their value: the mode and learned ratios never
move, coarse moves only at a carry, and each fine select bit moves only when the fine code crosses it. We put
those flops behind `narix_clock_gate` instances (the kit's `sg13g2_lgcp_1` in synthesis) so that they are
clocked only where they can change.

## Groups

| Gate | Flops | Registers | Open when |
|---|---|---|---|
| `seq.settings_gate` | 22 | count, invert, bypass, failed, clock_returned, fine_per_coarse, coarse_per_count | not tracking, or a TRACK word arrives (`ratio_load`) |
| `seq.state_gate` | 24 | state, wait_count, codes_valid, lost_lock, coarse, select_turn, select_high, select_settled | not tracking, fine near an end, a run-away possible, or lost_lock set |
| `seq.coarse_select_gate` | 32 | coarse_sel | not tracking, or fine near an end |
| `seq.fine_select[0..3].gate` | 8, 8, 8, 7 | fine_sel[7:0], [15:8], [23:16], [30:24] | not tracking, fine near an end, or fine within a step and one LSB of the group |
| `force_channel.registered.data_gate` | 17 | FORCE word on `clk_div` | a FORCE word arrives |
| `seq.search_gate` (before) | 37 | bracket, bisection and learning | a search can start or run |
| `report.snapshot_gate` (before) | 36 | snapshot | a snapshot is taken |

Here "tracking" is the sequencer's own `tracking` term (state TRACK, select word settled, nothing preempting),
"fine near an end" is `fine <= step` or `fine + step >= 31` with `step` the registered step size of
`narix_track` (1, 2, 4 or 8), and "a run-away possible" is the registered run length of `narix_lock` at 31 or
more. A fine group from bit `low` to `high` is open while `fine + step >= low` and `fine <= high + 1 + step`.
An update moves fine by at most `step` unless it carries or blocks, and it can only do either from a code
within `step` of an end, so every enable is open at every edge where its flops can change, with one LSB to
spare.

Every enable is made from registered values and the synchronised inputs, never from `pd_late` or `overrun`.
The decision reaches the logic about 2 ns before the `clk_div` edge at slow, too late for the gate's latch to
be set up, so the gates open for both decisions and the `narix_decision` multiplexer still picks the next
state in front of every flop. In the mapped netlist no gate enable lies in the cone of `pd_late` or `overrun`
(cone of the enables stopped at flop and gate pins), and the longest path from either input into a flop is
still 2 levels.

The lock detect and the step state stay on `clk_div`. Their positions, history, run length and step change at
nearly every update, so a gate would add a cell without stopping many edges. The synchronisers stay ungated as
well.

## Results

Synthesis counts (Yosys, commands below) at commit f4eb25e (before) and commit dba2a95 (after; the
later commits change only a comment in the RTL), Yosys 0.69:

| Figure | Before | After |
|---|---|---|
| Flops on `clk_div` itself | 218 | 92 |
| Flops behind a `clk_div` clock gate | 73 | 199 |
| Clock gates (`sg13g2_lgcp_1`), both clocks | 3 | 11 |
| Flops in `narix_ctrl` | 400 | 400 |
| Cells | 3,980 | 4,053 |
| Cell area | 55,814 µm² | 56,613 µm² |
| Longest path from `pd_late` or `overrun` into a flop, levels | 2 | 2 |

The figure of 267 ungated flops in logic-depth.md is the count at commit 62836ba. The same commands read 218
at f4eb25e. Between the two lies commit 74668ed, which put the snapshot register behind its own gate and
replaced the heartbeat monitor; we did not count the commits between one by one.

RTL simulation, case `gate_activity` of `tests/rtl/tb_track.sv` (`bash tests/rtl/run.sh` at commit 930ba8c,
Icarus 13), counts the rising edges of every gated clock of `narix_seq` over 2,000 tracking updates after
lock, once with the target held and once with the target drifting 1 LSB every 20 updates (100 LSB in all,
about five coarse steps at 19 LSB a step):

| Run | settings | state | coarse_sel | fine_sel groups | search | `narix_seq` flops clocked per edge |
|---|---|---|---|---|---|---|
| held | 0 | 0 | 0 | 0, 2000, 0, 0 | 0 | 76.0 of 214 |
| drift | 0 | 115 | 115 | 115, 801, 1265, 805 | 0 | 82.8 of 214 |

`narix_seq` has 68 flops on `clk_div` itself, so its gated flops add 8.0 clocked flops per edge when held and
14.8 with the drift. With the 24 other ungated `clk_div` flops of `narix_ctrl` from the synthesis count, about
100 (held) to 107 (drift) `clk_div` flops are clocked at a tracking edge, against 218 before. The FORCE and
snapshot gates stay closed unless FORCE is written or a register is read, which this bench does not do.

The stock flow was run once on the gated RTL (`NUM_CORES=2 python3 -m narix.flow` at commit 4ec7d4e, routed,
power at typical with a 50 MHz `clk_div` and `pclk` at 100 MHz from the flow's own tracking testbench). Its
synthesis maps the same split (92 flops on `clk_div` itself, 11 gates).

| Routed figure | Value |
|---|---|
| power_mw | 1.2266 |
| power_sequential_mw | 0.5282 |
| power_combinational_mw | 0.4571 |
| power_clock_mw | 0.2413 |
| power_clk_div_domain_mw | 1.0008 |
| route_violations, hold_slack_ns | 0, 0.0838 |
| setup_slack_slow_ns, setup_slack_fast_ns | −0.4683, 0.8708 |
| clk_div_insertion_slow_ns (limit 1.0) | 1.6998 |

The logic is under the 1.6 mW limit and above the 0.6 mW aim. The earlier routed figure of 2.22 mW (0.84 mW
sequential, 0.89 mW clock) does not name its commit here. Commit f4eb25e also changed the flow's clock tree (buf_2
and buf_4), and the flow was not run at f4eb25e alone, so the share of each change is not measured. The setup slack
at slow is a `pclk` path (`command_channel.request` to `prdata`) that this change does not touch. The insertion row
failed in that run. Its 1.70 ns held the source latency twice (1.26 ns corrected), and on a tree of buf_4 and buf_8
on a die at 55% the routed flow of commit dad2011 reads 0.958 ns, +0.557 ns of setup slack at slow and 1.362 mW, the
same as the `.ci/run` of 5a056c2 printed (note "clk_div insertion of the routed tree", and note "Logic flow",
section "Results").

## Checks

`tb_track.sv` compares, at every falling edge of every case, each gated group's next state (after the decision
multiplexer) with its present value, and fails the case when they differ while the group's enable is low. The
case `gates_over_carries` runs tracking with step doubling up through two coarse carries and down through two
more, then writes the ratios while tracking. Copies of the RTL with each enable term removed were run against
the bench: no `end_near` term (8 cases fail), the fine group upper bound one LSB short of the step (7 cases),
no `ratio_load` term (1 case), no `run_near` term (2 cases) and no `lost_lock` term (2 cases).

## Commands

From the worktree root, with `L=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib`
and `build/depth/narix_clock_gate.sv` made as in logic-depth.md:

```
yosys -p "read_liberty -lib $L; \
  read_slang $(ls rtl/*.sv | grep -v clock_gate | tr '\n' ' ') build/depth/narix_clock_gate.sv --top narix_ctrl -DSYNTHESIS; \
  synth -top narix_ctrl -flatten; abc -liberty $L; dfflibmap -liberty $L; abc -liberty $L; opt_clean; \
  stat -liberty $L; write_verilog -noattr build/depth/narix_ctrl.v"
yosys -p "read_liberty -lib $L; read_verilog build/depth/narix_ctrl.v; hierarchy -top narix_ctrl; \
  select -count w:clk_div %x:+[CLK] t:sg13g2_dfrbpq_1 %i; \
  select -count t:sg13g2_lgcp_1 %x:+[GCLK] w:* %i %x:+[CLK] t:sg13g2_dfrbpq_1 %i; \
  select -set enables t:sg13g2_lgcp_1 %x:+[GATE] t:sg13g2_lgcp_1 %d; \
  select -count @enables %ci*:-sg13g2_dfrbpq_1[D,CLK,RESET_B]:-sg13g2_lgcp_1[CLK,GATE] w:pd_late w:overrun %u %i"
```

The second `select -count` counts the flops behind every gate of both clocks (the register block's 88 flops
on gated `pclk` included), so the `clk_div` figure behind gates above subtracts them. The last count is 0 when
no enable depends on `pd_late` or `overrun`; the same selection from the flops' D pins counts 2. The groups by
clock were read from the `CLK` and `Q` pins of the written netlist.
