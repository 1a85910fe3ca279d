# Count moved with locked high at a relock

In the search testbench, a drift to a coarse end with `auto_relock` set moved count to the guard at the same `clk_div` edge where `locked` fell, which breaks the rule that count changes only while `locked` is low.

The blocked update dropped `locked` and started the search in the same cycle, and the search loads the guard codes on entry.

A search that would start while the lock detector holds `locked` now passes one edge in BLANK with the codes kept, so `locked` is already low when count moves. Restart and a change of the bypass bit take the same path.
