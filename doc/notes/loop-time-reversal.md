# Co-simulation time reversals

With the behavioural cells in d_cosim, ngspice printed "time reversal (a->b) in Icarus Shim VPI" a few dozen times
a run, each where it rejected a time step after Icarus had already moved on. With `trtol` at 1 they reached 17 ps,
and with `xtrtol=7` none were seen in the first 20 ns. The digital side cannot step back, so an event can land up to
that much late.

Fix: the loop decks run with `xtrtol=7`, which made them rarer (the largest seen since is 7 ps, in a 50 ns run),
and the bench counts the reversals and prints the largest. A reversal of 10 ps or more, about one fine step, fails
the run.
