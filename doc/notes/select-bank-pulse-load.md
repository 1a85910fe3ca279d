# Select bank pulse under its wire load

With the wire estimates of doc/floorplan.md in spice/select_bank.sp, no select latch opened in the `select_bank`
bench at typical and `code_moved` read 0. Each pulse net runs 282 µm along the 63 latches, so it carries 56.4 fF of
wire on top of the latch gates.

`pulse_n` was driven by an inv_8 from `pulse` itself. Under the new load `pulse` rose to 1.08 V with slow edges, and
within the 133 ps pulse `pulse_n` fell only to 0.40 V (0.52 V at the falling edge). The transmission gates of the
latches never turned fully on, and every latch kept the code of the operating point.

`pulse_n` now has its own inv_4 and inv_8 from `pulse_pre`, in parallel with the driver of `pulse`, so neither
net is driven by the other loaded net. This adds one inverter (two devices) to the bank. Both nets swing fully
again and the code moves across the carry at every corner.

| Corner | `settle_margin_ps` | `t_fine_fall` (ps) |
|---|---|---|
| typ | 129.7 | 654 |
| slow | 190.4 | 924 |
| fast | 95.7 | 472 |

These come from `signoff sim signoff/narix.toml select_bank --corner typ|slow|fast --samples 0` on commit 6f990da
(schematic with the extracted fine line). The margin is the time from the last of `qf2` to `qf13` crossing mid-rail
to the edge that loaded them crossing mid-rail at `fine_in`.
