# ccdc: count step alternated with the code's parity

With the done flop on `ck`, shared with bit 0, the count steps at typical alternated between 462 and 453 ps (10 ps step). The ring period itself was even to 0.2 ps. The edge of `ck` that clocks the done flop came 3 ps later, and the done flop 2 ps slower, when bit 0 held zero before that edge, and bit 0 holds the code's LSB there, so even codes came out 5 ps late.

The done flop now has its own buffer (`ckm`) from the ring tap, and the steps from code 1 to 8 then lay within 0.4 ps of each other at typical (8 ps step). In the ccdc bench of the `.ci/run` of 5a056c2, at a 28th of the ring period, they lie within 0.5 ps at typical and 1.2 ps at slow and fast (schematic). The upper clock gate moved from the tap to `ck` for the same reason, since its load follows v0.
