# Logic flow: first trial

We ran the stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) once on `narix_ctrl` with the RTL of commit
e143714, by hand in a scratch folder, before the flow bench exists. It routed with no violation, but the RTL does
not meet 100 MHz at the slow corner, and its power is far over the budget.

## Set-up

- `SYNTH_HDL_FRONTEND = slang` reads the nine files; the default `read_verilog -sv` also reads them.
- CORNERS = slow fast with `sg13g2_stdcell_slow_1p08V_125C.lib` and `sg13g2_stdcell_fast_1p32V_m40C.lib`,
  `CTS_CLUSTER_SIZE = 8`, `CTS_BUF_DISTANCE = 100`, tracks at 0.48 by 0.42 um on Metal1 to Metal5 and a layer
  adjustment of 0.3, `FILL_CELLS` without decaps, `CORE_UTILIZATION = 40`.
- `SKIP_CTS_REPAIR_TIMING = 1`, with a post-CTS hook that sets `::clock_tree_built`, reads the SDC again from a
  variable of our own and repairs timing.
- SDC: `clk_div` and `pclk` at 10 ns, a 2.5 ns virtual reference clock for the code outputs with a two-period
  multicycle to the code bank, 5 ns max-delay bounds without hold checks between `clk_div` and `pclk`, and a 5%
  derate (`set_timing_derate -early 0.95 -late 1.05`).

## Results

| Figure | Value |
|---|---|
| Cells (synthesis, after the flow) | 4,347, 5,333 (453 flops, 1,419 repair buffers) |
| Cell area, die | 72,761 um², 426 by 426 um |
| Routing violations | 0 |
| Setup slack, slow and fast | −3.26 ns, +2.92 ns |
| Hold slack, slow and fast | +0.21 ns, +0.06 ns |
| Power at typical, `clk_div` 50 MHz, `pclk` 100 MHz | 4.06 mW (`clk_div` domain 1.56, `pclk` domain 1.88) |
| Run time, one thread | 26 minutes, 22 of them in detailed routing |

Slack comes from OpenSTA on the final database and parasitics, one corner at a time. The power used the activity
of a gate-level Icarus run of the routed netlist: FORCE and load_track, then 2,000 `clk_div` edges of tracking
against a bang-bang plant, with `locked` high throughout.

## Failures found

- The paths from the tracking registers through the step, window and history compares into the lock detect run
  about 60 levels, 13.45 ns after routing at the slow corner against about 10.2 ns. Repair cannot recover 3 ns,
  so the RTL must register the lock detect's inputs or its decision one edge later. The paths into
  `coarse_sel` miss by 0.75 ns.
- The `pclk` tree's root drives 16 sinks against the Liberty fanout limit of 8.
- Synthesis maps at the typical corner, so it does not see the slow cells; `ABC_CLOCK_PERIOD_IN_PS` changed
  nothing.
- The `pclk` domain takes half of the power at 100 MHz, and the whole logic is about seven times the 0.6 mW row.
  It needs clock gating of the register block, or a slower `pclk`.
- No document gives the budget of `pd_late` and `overrun` into `clk_div`. The detector retimes on the falling fe
  edge, so at 400 MHz they may move 1.25 ns before the `clk_div` edge, and their cone into the sequencer is about
  11 ns at the slow corner. The trial used 1 ns.
