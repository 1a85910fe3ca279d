# Bypass write moved the codes on the edge where locked fell

## What was seen

A write of CTRL.bypass under a lock moved `bypass` and `count` on the same `clk_div` edge at which `locked` fell.
The `tb_search` case `bypass_change_drops_locked_first` fails on the RTL of commit f0f0d9a with "bypass moved
with locked high" and "count moved with locked high", both ways.

## Cause

The `bypass` output register followed the synchronised mode at every edge, and the forced count 0 in bypass was
taken from the mode, not from the output. The blanking edge before a new search held only the other codes.

## Fix

`bypass` moves only where the guard preset or the FORCE codes are loaded, and count 0 follows the `bypass` that
goes out. A mode change under a lock passes one BLANK edge, which clears `locked`, and the guard moves `bypass`
and `count` on the next edge. `tb_search` now checks at every edge of every case that `bypass` stays while
`locked` was high.
