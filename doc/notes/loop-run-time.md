# Loop run time

The first whole-transistor run of the loop took 9 minutes of CPU for 100 ns at typical, and a settling run of
450 ns with behavioural cells would have taken about 27 minutes, against 30 minutes for the whole loop bench. The
PSP model costs about 12 us a device and iteration, the core had about 1900 devices, and the receiver tree on
`clk_out` added 620 more.

Fixes, each kept:
- The loop harness loads `clk_out` with the first level of the tree only (`benches/loop/tree_root.sp`): four trunk
  buffers and their wires, with the branch buffer inputs lumped. The whole tree stays in the `out_driver` bench.
  Trunk 0 now goes on to one lane, with the sibling branch and lane as their buffers' inputs, so that the static
  phase error is read at a leaf. That path adds 32 transistors.
- The coarse line bench fires its rising edge 1 ns after the falling one, not half a period, which halves its run.
- The replica's leaf is eight clock-pin inverters, as in the tree's lanes, in place of eight flops.
- The d_cosim wrapper boots the controller inside the first picoseconds, so neither run spends three `clk_div`
  periods on reset and the code load.
- The loop decks set `xtrtol=7`. XSPICE otherwise forces `trtol` to 1, which gave 45% more time points and more
  co-simulation time reversals (see loop-time-reversal.md).
- The block benches of the tables run three at a time.
