# clk_div insertion after the clock gates

The routed run of the gated RTL (`NUM_CORES=2 python3 -m narix.flow` at commit 4ec7d4e) reports a `clk_div`
insertion of 1.6998 ns at slow against the 1.0 ns limit, so `setup_slack_ns` reads −0.6998 and the flow row
fails on that term alone.

The largest latency is at a flop behind the settings gate (`seq.coarse_per_count[4]`). Its late clock path
with the 5% derate runs through two root buffers, a delay buffer, the gate and two buffers of the gated
branch, 1.700 ns from the clock edge including the 0.44 ns source latency (1.26 ns of network). An ungated
flop of the same run (`seq.fine[0]`) is reached through six buffers at 1.561 ns (1.12 ns of network), so the
ungated sinks exceed the limit as well, and the gates add about 0.14 ns at the worst sink. The search gate
already put 37 flops behind a gate before this change, and the flow was not run on the RTL before it, so
whether the row passed at commit f4eb25e is not known.

Note that `report_clock_latency` gives 1.6998 ns as network latency and 2.1398 ns as latency for the same
sink, and `narix.flow` subtracts only the source latency from the second, so the reported insertion holds
the source latency once. The network part alone (1.26 ns) is still over the limit.

Open. The fix lies in the clock tree settings of the flow (fewer balancing levels at the root, the gates placed
near the root), which this change does not touch.
