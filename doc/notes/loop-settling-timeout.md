# Settling run past its time-out with the select bank

In the `.ci/run` of commit b09695f the settling run of the loop bench passed its 60-minute limit at typical and
fast, and the loop job stopped with "settling: ngspice ran past 60 minutes". The slow job finished in time: it
settled and locked, with a static phase error of 26.7 ps and a settle error against the model of 10.6%.

- Cause: the settling run keeps every block but the rings and counters on transistors, and the select bank adds
  127 latches, their pulses and 38 settling inverters to it. The run also shared the 8 cores with five other
  jobs. Before the bank, the typical settling run took 19 minutes.
- Effect: the loop rows at typical and fast (settling lock, model agreement, static phase error at the corners,
  transistor lock and power) have no value in that run, so it cannot end better than SIGNOFF FAIL.
- Fix: the bank became one bank of 63 latches, 567 transistors against 1366 (commit f4237d9), and the limit of
  the settling run went to 80 minutes, since eight jobs now share the cores early in the run. In
  the `.ci/run` of f4237d9 the typical settling run took about 36 minutes of CPU. Every loop job of the `.ci/run`
  of 5a056c2 finished, and that whole run took 59 minutes. A faster latch and shorter settling chains would cut
  the settling run further.
