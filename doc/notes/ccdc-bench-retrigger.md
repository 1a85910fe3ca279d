# ccdc: trigger lost just after done at the slow corner

In the first cut of the code sequence in benches/ccdc.sp each trigger came 0.8 ns after the expected done, with a short `rst` pulse 0.4 ns before it. At the slow corner `done` lasts 606 ps, so the `rst` pulse fell on a cell that was still clearing, and the next trigger came 254 ps after `done` fell and 145 ps after the start flop's reset was released. The start flop ignored it, and codes 2, 4, 6 and 8 gave no done.

The sequence now leaves 1.4 ns after the expected done, with the `rst` pulse 0.6 ns before the trigger. The cell needs more idle time after `done` at the slow corner than the recovery of width + 0.25 Tr that the loop's tables assume (169 ps after `done` falls at slow).
