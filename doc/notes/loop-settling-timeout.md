# Settling run past its time-out with the select bank

In the `.ci/run` of commit b09695f the settling run of the loop bench passed its 60-minute limit at typical and
fast, and the loop job stopped with "settling: ngspice ran past 60 minutes". The slow job finished in time: it
settled and locked, with a static phase error of 26.7 ps and a settle error against the model of 10.6%.

- Cause: the settling run keeps every block but the rings and counters on transistors, and the select bank adds
  127 latches, their pulses and 38 settling inverters to it. The run also shared the 8 cores with five other
  jobs. Before the bank, the typical settling run took 19 minutes.
- Effect: the loop rows at typical and fast (settling lock, model agreement, static phase error at the corners,
  transistor lock and power) have no value in that run, so it cannot end better than SIGNOFF FAIL.
- Fix, not made yet: a leaner bank (a faster latch and shorter settling chains) is needed for CI time in any case.
  A longer limit alone would push the whole run further past the 120 minutes that CI allows on this machine.
