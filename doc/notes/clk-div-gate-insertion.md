# clk_div insertion of the routed tree

The flow bench bounds the insertion of the `clk_div` tree at slow to 1.0 ns and takes the margin into
`setup_slack_ns`. The first routed runs of the gated RTL read 1.57 to 1.70 ns and failed the row on that term
alone.

## Cause

Two things added up.

- The bench read the insertion as OpenSTA's "latency" line less the source latency. The max "network latency"
  line of `report_clock_latency` already holds the source latency: at slow its 1.4767 ns for
  `report.seen` equals the clock arrival of a full-clock path report at a sink of the same leaf buffer, 0.44 ns
  of source latency included (1.476 ns). The "latency" line adds the source latency once more, so the bench
  counted it twice, 0.44 ns too much.
- The tree itself was slow. Built from buf_2 and buf_4 on a die at 40% utilisation, the worst sink (behind the
  settings gate) sat 1.13 ns after the `clk_div` port. The gates add about 0.14 ns over an ungated sink.

## Fix

- `narix.flow` takes the max network latency less the source latency of the same edge, with its pytest
  fixture typed in OpenSTA's form.
- The die went to 55% utilisation, the tree buffers to buf_4 and buf_8, 150 um apart. With the gated RTL the
  insertion at slow is 0.96 ns (doc/notes/logic-flow.md).
