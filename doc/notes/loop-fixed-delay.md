# Model's fixed delay against the loop

Open. The loop bench takes the fixed part of the loop delay (receiver distribution, combiner set path, driver and
replica) from the block benches, and the model's lock codes from that and the delay tables. On transistors the loop
at those codes sits 79 ps late at typical, 34 ps at slow and 71 ps at fast, because each block bench loads its
block with an estimate of the next stage and the core's own loads differ. The settling run still locks, but the
transistor run starts that far from lock, and its static phase error shows the model's error.

A calibration run was tried: the settling deck with the codes held at the model's lock codes, whose skew corrected
the fixed delay before the two main runs. It was dropped because its co-simulation time reversals reached 12 ps and
one corner showed an unexplained 22 ps step in the held skew. The fixed delay belongs in the phase-domain model,
fitted from a loop deck of the core itself.

A related point for the count check of the transistor run: at every code and corner run so far a `ccdc` gives done
after code + 1 rising edges of its counter clock before the sample edge that raises it. The check takes that as the
right count. Why the first edge does not count has not been traced through the counter.
