# Front end against the data receiver copy

The detector is clocked by `fe`, the front-end output inside `rx_buffer`, and the lanes sample data that reach them through their own copy of the same front end (`data_fe` in the loop harness). Any delay between the two front ends is a static phase error that the loop cannot see. The budget allows 5 ps for it.

## What failed

With the static phase error read at the tree leaf, the held-code run at typical (`signoff sim signoff/narix.toml loop --corner typ --samples 0`, commit 882b0e6, schematic with the extracted fine line) put `data_fe` 12.8 ps ahead of `fe`, while the leaf and the replica output `fb` agreed within 0.9 ps. The transistor run of the CI run of 5a056c2 read the same difference (`data_receiver_skew_ps` = -12.7).

## Cause

`fe` drives about 12 um of gate: the standby latch's clock (1.6 um), the standby NAND (2 um), the settle NOR (2.5 um) and the sampler's clock in the bbpd (6 um). The copy in the harness drives an nx_inv_2 (3 um) and 5 fF of wire. Both are the same rx_front, so the heavier load makes `fe` late.

## Fix

Not made yet. Either the front end gets a load that each lane's data receiver can be held to (for example a buffer on `fe` that alone loads the front end, with the detector and the standby gate behind it, and an equal buffer in every lane), or the lane's receiver is specified with the load of `fe`. The static phase error at the leaf includes this difference until then.
