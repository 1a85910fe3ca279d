# Front end against the data receiver copy

The detector is clocked by `fe`, the front-end output inside `rx_buffer`, and the lanes sample data that reach them through their own copy of the same front end (`data_fe` in the loop harness). Any delay between the two front ends is a static phase error that the loop cannot see. The budget allows 5 ps for it.

## What failed

With the static phase error read at the tree leaf, the held-code run at typical (`signoff sim signoff/narix.toml loop --corner typ --samples 0`, commit 882b0e6, schematic with the extracted fine line) put `data_fe` 12.8 ps ahead of `fe`, while the leaf and the replica output `fb` agreed within 0.9 ps. The transistor run of the CI run of 5a056c2 read the same difference (`data_receiver_skew_ps` = -12.7).

## Cause

`fe` drives about 12 um of gate: the standby latch's clock (1.6 um), the standby NAND (2 um), the settle NOR (2.5 um) and the sampler's clock in the bbpd (6 um). The copy in the harness drives an nx_inv_2 (3 um) and 5 fF of wire. Both are the same rx_front, so the heavier load makes `fe` late.

## Fix

`fe` now drives two nx_inv_1 and 5 fF of wire, which together are the gate and wire of a lane's nx_inv_2 data receiver. One nx_inv_1 is the standby stage inside `rx_buffer`, which gives the gate latch and NAND their clock `ref`. The other is the input stage of the detector buffer (spice/pd_buffer.sp) in the core, which gives the sampler its clock `pd_clk` and the settle NOR its clock `settle_ref`. `fb` passes through a copy of the same buffer to the sampler's `d` (`pd_fb`), with the same input load (two nx_inv_1 and 5 fF) and the same internal loads, down to a dummy settle NOR. The reference side carries one extra NOR input as a trim for the slower `fb` edge (doc/notes/pd-buffer-edge-rate.md). The ports of `rx_buffer` and `bbpd` are unchanged.

Whole loop, `signoff sim signoff/narix.toml loop --corner typ --samples 0`, commit 394d90f, schematic with the extracted fine line:

| Figure | 882b0e6 (before) | 394d90f |
|---|---|---|
| `data_receiver_skew_ps` | -12.7 | -0.48 |
| `held_skew_ps` (`fb` against `fe`) | 51.0 | 35.8 |
| `held_skew_leaf_ps` (leaf against `data_fe`) | 63.0 | 35.2 |
| `static_phase_error_ps` (leaf) | 21.8 | 11.1 |
| `static_phase_error_replica_ps` | 14.5 | 11.6 |
| `transistor_skew_ps` | -2.5 | 0.55 |
| `settle_error_pct` (model against settling run) | 7.9 | 11.4 |
| `power_mw` | 1.17 | 1.16 |

The held codes differ between the two runs, so only the gap between the two held figures compares. It was 12 ps and is now 0.5 ps. In the sweep the detector flips between fine codes 9 and 11, where the leaf is at -4.4, +2.4 and +11.1 ps, so what remains of the static phase error is about one fine step.

The slow and fast corners of the loop were not run with the fix. The buffer alone was run at every corner with benches/pd_buffer.sp:

| Figure (ps) | typ | slow | fast |
|---|---|---|---|
| `t_fe_data`, `fe` against `data_fe`, rising | 0.50 | 0.67 | 0.31 |
| `t_fe_data_fall`, the same, falling | 0.46 | 0.68 | 0.26 |
| `added_mismatch`, `fb` side less `fe` side | 5.6 | 5.5 | 3.4 |
| `t_leaf_fb`, leaf against `fb` | -1.1 | -1.3 | -0.9 |
| `t_fe_clk`, `fe` to `clk` | 198 | 277 | 144 |

These come from `signoff sim signoff/narix.toml pd_buffer --corner CORNER --samples 0`, commit 0e34be1 (the design of 394d90f), schematic. The leaf against `fb` was -0.5 ps in the loop run above, where the output edge is the core's own.

`fe` to `clk` grew by about 70 ps at typical because `clk` now comes from `ref`. The loop takes the longer fixed delay from the rx_buffer testbench (`fixed_delay_ps` 1679.7 against 1621.8).

## Testbench loads

The block testbenches still load the old nets. They run, but their figures include these differences:

- benches/rx_buffer.sp hangs an nx_inv_2 and 5 fF on `fe` as the detector's clock input. In the core `fe` carries the 5 fF inside `rx_buffer` and one nx_inv_1 of the detector buffer, so the testbench's `fe` load should be one nx_inv_1 and no wire.
- benches/out_driver.sp loads `fb` with the bbpd data input. In the core `fb` drives the detector buffer's input, two nx_inv_1 and 5 fF.
- benches/bbpd.sp drives both inputs through nx_inv_2, as the buffer's output stages do in the core, so it needs no change.
