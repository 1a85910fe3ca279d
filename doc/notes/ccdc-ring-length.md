# ccdc: ring too slow at twice the minimum length

With every ring device at L = 0.26 um the bare five-stage ring ran at 740 ps typical and 1.06 ns at the slow corner, and widening the devices did not help because the delay is set by the devices' own capacitance. The p devices at 0.26 um were the cause. We keep the n devices at 0.26 um and use 0.13 um for the p devices, which gives about 494 ps typical in the cell.

With the clock taps of the rebuilt counter the ring in the cell ran at 456 ps typical with an 8 ps step. The ccdc bench of the `.ci/run` of 5a056c2, at a 28th of the ring period, gives 458.7 ps at typical (schematic).
