# ccdc: ripple counter missed the match

The first cut used a ripple TSPC counter and sampled the match on the next counter edge. At code 4 the compare settled 620 ps after the counter edge, after the next ring edge (Tr about 460 ps), so `done` never rose. The carry ripple (about 80 ps a bit) and the compare (about 260 ps) together exceed one ring period for any code whose upper bits change on the last edge.

We changed to a synchronous counter (toggle enables from NAND and NOR gates, XNOR feedback) and moved the done flop to ring node r1, four stages after the counter clock, which centres the sample in the window where the count is valid.

The rebuilt counter reaches the match by bit 0 alone and samples it on the next counter edge (doc/notes/ccdc-design.md), so `ckd` is gone.
