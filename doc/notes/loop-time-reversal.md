# Co-simulation time reversals

With the behavioural cells in d_cosim, ngspice printed "time reversal (a->b) in Icarus Shim VPI" a few dozen times
a run, each where it rejected a time step after Icarus had already moved on. With `trtol` at 1 they reached 17 ps,
and with `xtrtol=7` none were seen in the first 20 ns. The digital side cannot step back, so an event can land up to
that much late.

Fix: the loop decks run with `xtrtol=7`, which made them rarer, and the settling run prints their count and the
largest as `settle_reversals` and `settle_reversal_max_ps` beside its other figures. A whole settling run at typical
still had 101 of them, the largest 12.6 ps, each an event of the behavioural cells landing late (run recorded at
commit 980e564). In the loop bench of the `.ci/run` of 5a056c2 the settling runs (schematic, behavioural cells) had
46, 71 and 42 at typical, slow and fast, the largest 15.4, 6.6 and 13.7 ps. A reversal of 20 ps or more, over two
fine steps, fails the run (`narix/spice.py`).
