# Logic bench: lost_lock read before the status snapshot arrived

## What was seen

After the result flags were written as JSON booleans (doc/notes/model-result-flags.md), the `loss_of_lock` case
of the logic bench missed: `locked` dropped after the phase step, but STATUS read 0x205 four `clk_div` edges
later, with `lost_lock` (0x20) clear.

## Cause

The case read STATUS once, four edges after the drop. Events reach the `pclk` side with the next status
snapshot, a toggle handshake whose round trip through two synchronisers each way takes a few `clk_div` edges.
Read once on every edge after the drop, STATUS showed `lost_lock` from the third read on and kept it.

## Fix

The case polls STATUS on each `clk_div` edge for up to 16 edges and prints the edge at which the flag showed
(`shown_after_edges`, 3 in the run of the fix, and 1 in the logic bench of the `.ci/run` of 5a056c2, RTL in Icarus
with the model). It then checks that the flag is still set after the relock, which is what sticky means, and that a
write of 1 clears it. The controller was not changed.
