# Phase-domain model of the core

The model (`narix/model.py`) is the plant that the RTL controller closes its loop around in Icarus. It holds no
controller logic. Each `clk_div` edge it takes the codes that `narix_ctrl` drives and returns the `pd_late` and
`overrun` levels for the next edge.

## Edges

Every fe edge launches one fb edge. A rising fe edge fires cell A and a falling one fires cell B, and the fb edge
lands at

    t_fb = t_fe + fixed[mode, edge, invert] + d_count[N] + coarse[polarity][c] + fine[polarity][f] + phase * T

where the polarity is rising for cell A unless `invert` is set. In bypass the count term is left out. The fixed
delay is built from the receiver, combiner, driver and replica figures of each path, so the two `invert`
settings differ as the benches say (rising and falling paths up to about 50 ps apart). `Params.with_fixed_delay`
moves every entry by one amount, which is how a fixed delay measured on the whole core replaces the block sum.

The PD decides at every rising fe edge, and the logic reads the decision of the edge one reference period before the
next `clk_div` edge. Each sample is moved by the flip that the bbpd bench gives after the detector's last decision
(`offset_after_late` or `offset_after_early`), and by `offset` before its first decision (note "bbpd: the sampler
holds its last decision over a band of skews"). When the last fb edge before the sample was rising, it reads the
level that the bbpd bench read with fb 40 ps early (`late_at_early`), otherwise the level read with fb 40 ps late
(`late_at_late`), so an fb duty cycle away from 50% and a cell that misses triggers both show in the decision, and a
detector wired the wrong way round is modelled as one. The bench bisects for the flip whichever way the detector
reads, and reports an offset of 42 ps only when both ends read alike.

## Timing

| Item | Model |
|---|---|
| count, invert, bypass | taken by a cell at its trigger, from the codes of two reference periods earlier |
| coarse and fine selects | taken when the edge leaves the cell (trigger plus cell delay), from the third combiner edge after the word reaches the bank (doc/notes/model-select-load.md) |
| PD decision | every rising fe edge, and the logic takes the one a period before its `clk_div` edge |
| overrun | a trigger that meets a busy cell is missed and flagged; the flag covers the triggers since the last `clk_div` edge |
| busy time | cell delay plus recovery (done width plus a quarter ring period) |

The select instant leaves out the few hundred picoseconds between the cell and the first coarse cell. It only
decides which code an edge takes when a `clk_div` edge falls inside that gap.

## Parameters

The tables come from the block benches at the corner temperature and 30 C inward (55 and -5 C at typical,
95 C at slow, -10 C at fast), and a drift interpolates them linearly in temperature. The edge_combiner bench
prints the invert and bypass path delays (`t_set_inv`, `t_reset_inv`, `t_bypass_*`), the out_driver bench
`t_drv_fall` and the rx_buffer bench `t_clk_fall`, because the model needs every edge apart.

Ring jitter is drawn per trigger with a sigma of `jitter_per_cycle * sqrt(N)`. Until the ring phase-noise
estimate exists, `jitter_per_cycle` is the plan's budget figure (3.6 ps rms over 3 ns of counting, scaled to one
ring period), not a simulated one.

The committed parameter files `narix/params/model_<corner>.json` hold the block figures as read from the
schematic benches, and `python3 -m narix.params` writes them again.
