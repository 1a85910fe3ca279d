# clk_div insertion after the clock gates

The routed run of the gated RTL (`NUM_CORES=2 python3 -m narix.flow` at commit 4ec7d4e) reports a `clk_div`
insertion of 1.6998 ns at slow against the 1.0 ns limit, so `setup_slack_ns` reads −0.6998 and the flow row
fails on that term alone.

The largest latency is at a flop behind the settings gate (`seq.coarse_per_count[4]`). Its late clock path
with the 5% derate runs through two root buffers, a delay buffer, the gate and two buffers of the gated
branch, 1.700 ns from the clock edge including the 0.44 ns source latency. An ungated flop of the same run
(`seq.fine[0]`) sits behind four buffers. Each gate adds its own cell and the small tree that CTS builds behind
it, so every gated branch is about one cell deeper than the ungated root. The search gate already put 37
flops behind the same depth before this change, and the flow was not run on the RTL before it, so whether
the row passed at commit f4eb25e is not known.

Note that the path report puts the source latency inside the 1.700 ns, while `report_clock_latency` gives
1.6998 ns as network latency and 2.1398 ns as latency, and `narix.flow` subtracts only the source latency
from the second. The network part of the path is 1.26 ns, which also exceeds the limit.

Open. The fix lies in the clock tree: the gates placed near the root with their branches balanced against the
ungated sinks, or the root buffered less deeply, both in the flow's settings. A narrower limit cannot be met
by removing gates alone while the search and snapshot gates stay.
