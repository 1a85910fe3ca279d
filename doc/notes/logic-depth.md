# Logic depth and flops of narix_ctrl

We measure the depth of the controller with Yosys on the whole `narix_ctrl`, mapped to the slow Liberty of the
kit (`sg13g2_stdcell_slow_1p08V_125C.lib`), before the flow buffers or sizes anything. The figures below are
synthesis figures, not the routed flow. The RTL of commit f0f0d9a is "before" and that of commit 62836ba is
"after".

## Results

| Figure | Before (f0f0d9a) | After (62836ba) |
|---|---|---|
| Longest path into a flop, levels (`ltp -noff`) | 56, `pd_late` to `seq.lock.locked` | 24, `seq.track.step_log` to a `fine_sel` flop |
| Longest path from `pd_late` or `overrun` into a flop, levels | 56 | 2 (AND gate, `sg13g2_mux2_1`) |
| Cells after mapping | 3,035 | 4,103 |
| Cell area | 48,883 um² | 60,122 um² |
| Flops in `narix_ctrl` | 453 | 466 |
| Flops on `clk_div` | 291 | 304 (267 on `clk_div`, 37 behind the search clock gate) |
| Flops clocked while tracking | 291 | 267 |
| Flops on `pclk` | 162 | 162 |

The lock detect was the longest path before (the serial subtracts and compares of the window on the update's
own move). After the change the longest paths are the tracking paths from the step through the fine adders into
`fine_sel` and `coarse_sel`, which end in the kit multiplexer of the decision. The flow trial found about 60
levels on the lock detect paths of the old RTL after its own synthesis (doc/notes/logic-flow-trial.md), which
maps with another abc script.

The clock gates added later on the settings, state, coarse and fine select registers take the flops on
`clk_div` itself from 218 (commit f4eb25e) to 92, with the counts and commands in doc/notes/clk-div-gating.md.

We took no slack figure from these netlists. OpenSTA on them (10 ns, 5% derate, ideal clocks, no wires) is
ruled by nets that abc leaves unbuffered, for example 3.4 ns in one `nand3_1`, so it ranks neither netlist.
The slack comes from the routed flow.

The change costs 1,068 cells, most of them in the second candidate cone of every next state, and 13 flops on
`clk_div`, mostly the registers of the coarse select word (turning cell, top of the opened section and
thermometer flag, 11 flops). The search clock gate takes 37 flops off the clock while tracking, so 24 fewer
flops are clocked in lock than before.

## Commands

From the worktree root, with `L=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib`:

```
mkdir -p build/depth
sed 's/ cell (/ gate (/' rtl/narix_clock_gate.sv > build/depth/narix_clock_gate.sv
yosys -p "read_liberty -lib $L; \
  read_slang $(ls rtl/*.sv | grep -v clock_gate) build/depth/narix_clock_gate.sv --top narix_ctrl -DSYNTHESIS; \
  synth -top narix_ctrl -flatten; abc -liberty $L; ltp -noff; \
  select -set inputs w:pd_late w:overrun; \
  ltp -noff @inputs %co*:-\$_DFF_PN0_,\$_DFF_PN1_,\$_DFFE_PN0P_,\$_DFFE_PN1P_,\$_DFFE_PN0N_,\$_DFFE_PN1N_[Q]; \
  dfflibmap -liberty $L; abc -liberty $L; opt_clean; stat -liberty $L; \
  write_verilog -noattr build/depth/narix_ctrl.v"
yosys -p "read_liberty -lib $L; read_verilog build/depth/narix_ctrl.v; hierarchy -top narix_ctrl; \
  select -count w:clk_div %x:+[CLK] t:sg13g2_dfrbpq_1 %i; \
  select -count t:sg13g2_lgcp_1 %x:+[GCLK] w:* %i %x:+[CLK] t:sg13g2_dfrbpq_1 %i; \
  select -count w:pclk %x:+[CLK] t:sg13g2_dfrbpq_1 %i"
```

The RTL of f0f0d9a has no clock gate instance, so its run reads the files without the copy.

- `ltp -noff` runs before `dfflibmap`, because it recognises only Yosys's own flop cells. After `dfflibmap` the
  kit flops are part of the graph and `ltp` reports loops. A flop with an enable counts as one cell, and
  `dfflibmap` adds its feedback multiplexer as one more level.
- The second `ltp` takes the output cone of `pd_late` and `overrun` and stops at the flops.
- `read_slang` refused `rtl/narix_clock_gate.sv` under `SYNTHESIS` while the kit instance was named `cell`,
  a keyword of SystemVerilog (doc/notes/logic-clock-gate-keyword.md). These runs read a copy that renamed only
  the instance, as the file now does.

## Frontend

The figures above come from `read_slang`, the flow's `SYNTH_HDL_FRONTEND = slang`. Yosys's own `read_verilog
-sv` first took the candidates, a packed array of two packed structs, as one bit each (a warning "Resizing cell
port ... from 1 bits to 114 bits"), and the run mapped 372 flops in place of 466 without an error. The
candidates are now separate signals for the two decisions and the lock candidates a flat vector. Both frontends
then map 466 flops (59,926 um² with `read_verilog -sv`, 22 levels), and `read_verilog -sv` warns only of latches
on the loop indices of functions, which leave no latch in the netlist.
