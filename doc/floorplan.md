# Floorplan of narix_core

This is a sketch, not a layout. It gives each block a size and a place so that every net between blocks, and every
net inside `select_bank`, gets a route length and a wire estimate. The estimates are the `cw_*` capacitors in
spice/narix_core.sp and spice/select_bank.sp, at 0.2 fF/µm of route. Resistance is left out, except on the
receiver tree and its replica, whose routes are long enough for it to count.

## Outline

The core is 172 × 134 µm, with the origin at its lower left corner:

- The west edge takes `clk_in` from its bump, and `clk_out` leaves at the south west corner for the receiver tree.
- The north edge faces the logic. `run`, `count[5:0]`, `invert`, `bypass`, `cs0` to `cs31`, `fs0` to `fs30`,
  `pd_late`, `clk_div` and `overrun` have their pins there, each above the block it serves.
- The receiver, the standby gates, div4, the detector, the replica and the output driver stand in a column along
  the west edge. The cells fill the upper half, the lines and the select latches the lower half.

The cells take their clocks and give their outputs at their west end, next to the receiver and the combiner. The
edge crosses from the combiner to the select bank's settling delay at the centre, and runs west through the fine line and down into the coarse line,
whose input and output are both at cell 0. The coarse line's output meets the driver, the replica and the
detector in the south west corner, so `fb`, `fe` and `clk_out` stay short. The detector buffer is split in two halves:
the reference half stands beside the receiver and the feedback half beside the replica output, so `fe` and `fb`
each carry the 5 fF of a lane's wire to its receiver, and the two routes into the detector are drawn to one length.

## Block sizes

Sizes of blocks that are not drawn come from their device counts (fingers, from the schematics) at 5 µm² a device.
The drawn fine line holds 141 devices in 450 µm², 3.2 µm² a device, and we allow half as much again for the
taps, rails and wiring of blocks that are not a regular array. The two decoupling capacitors are the 20 µm squares
of the netlist.

| Block | Devices | Size (µm) | Lower left (µm) |
|---|---|---|---|
| `tree_replica` | 104 (before the buf_16 lane buffer and its restoring inputs; not recounted) | 14 × 30 | 0, 0 |
| `out_driver` | 15 | 10 × 8 | 16, 2 |
| `bbpd` | 35 | 14 × 13 | 0, 32 |
| `rx_buffer` | 27 | 14 × 12 | 0, 64 |
| standby gates (park, settle flops, sleep) | 76 | 20 × 19 | 0, 80 |
| `div4` | 75 | 20 × 19 | 0, 101 |
| `ccdc_pair` (cell A below, cell B above) | 780 | 90 × 44 | 24, 73 |
| `code_bank` | 120 | 40 × 15 | 24, 119 |
| `overrun_window` | 72 | 24 × 15 | 68, 119 |
| `edge_combiner` | 54 | 18 × 15 | 24, 56 |
| `select_bank`, settling delay and pulse | 110 | 24 × 24 | 94, 30 |
| `select_bank`, fine latches (two rows of 16 slots) | 248 | 43.5 × 15 each | 46, 26 and 46, 51.35 |
| `select_bank`, coarse latches (one row of 32) | 256 | 144 × 9 | 28, 15 |
| `select_bank`, coarse line buffer | 9 | 8 × 6 | 36, 26 |
| `fine_line` (drawn, mirrored so that `in` is at the east end) | 141 | 43.5 × 10.35 | 46, 41 |
| `coarse_line` (one row, cell 0 at the west end) | 434 | 144 × 15 | 28, 0 |
| decoupling, two cap_cmim | | 20 × 20 each | 124, 30 and 148, 30 |

The two halves of the detector buffer are not in the table. With their standby gates they hold 31 and 55 fingers
(about 155 and 275 µm²) and stand beside the receiver and beside the replica output.

A select latch is 40 µm². The fine latches sit in the row above the fine line for the even selects (the line's
top row of units) and in the row below it for the odd ones, so each latch is at most 4.5 µm sideways from its unit.
Each coarse latch sits above its own coarse cell at the cell pitch of 4.5 µm.

## Routes between blocks

Lengths are Manhattan distances between pins, with every branch of a net added. The `cw_*` capacitor of a net
between blocks is in spice/narix_core.sp, except for the outputs of the select bank (`fine_in`, `coarse_in`, `qf*`
and `qc*`). These are in spice/select_bank.sp, so that the bank's own bench sees the whole load of its outputs.

| Net | From, to | Length (µm) | Wire (fF) |
|---|---|---|---|
| `clk_in` | west edge to the input resistor | 2 | 0.4 |
| `fe` | front end to the receiver's standby stage and the reference half of the detector buffer, beside it (in spice/rx_buffer.sp, as a lane's wire to its receiver) | 25 | 5.0 |
| `pd_clk` | reference half of the detector buffer to the detector, matched to `pd_fb` | 25 | 5.0 |
| `settle_ref` | reference half of the detector buffer to the settle gate | 20 | 4.0 |
| `clk` | receiver to cell A, the combiner and div4 | 76 | 15.2 |
| `clk_b` | receiver to cell B | 46 | 9.2 |
| `done_a` | cell A to the combiner | 12 | 2.4 |
| `done_b` | cell B to the combiner | 33 | 6.6 |
| `overrun_a` | cell A to the overrun window | 93 | 18.6 |
| `overrun_b` | cell B to the overrun window | 73 | 14.6 |
| `ccdu_out` | combiner to the settling delay and pulse | 65 | 13.0 |
| `fine_in` | last settling stage to the fine line | 5 | 1.0 |
| `fine_out` | fine line to the coarse line buffer | 19 | 3.8 |
| `coarse_in` | coarse line buffer to coarse cell 0 | 28 | 5.6 |
| `coarse_out` | coarse cell 0 to the driver | 4 | 0.8 |
| `clk_out` | driver to the replica and the south edge | 27 | 5.4 |
| `fb` | replica to the feedback half of the detector buffer (in spice/pd_buffer.sp, equal to `fe`) | 25 | 5.0 |
| `pd_fb` | feedback half of the detector buffer to the detector, matched to `pd_clk` | 25 | 5.0 |
| `pd_late` | detector to the north edge | 89 | 17.8 |
| `clk_div` | div4 to the north edge | 14 | 2.8 |
| `clk_div_b` | div4 to the code bank and the overrun window | 72 | 14.4 |
| `overrun` | overrun window to the north edge | 8 | 1.6 |
| `q0` to `q5` | code bank to the compare of both cells | 60 each | 12.0 each |
| `qinv`, `qbyp` | code bank to the combiner | 51 each | 10.2 each |
| `count0` to `count5`, `invert`, `bypass` | north edge to the code bank | 5 each | 1.0 each |
| `fs` even (`fs0`, `fs2`, ... `fs30`) | north edge to the upper fine latch row | 68 each | 13.6 each |
| `fs` odd (`fs1`, `fs3`, ... `fs29`) | north edge to the lower fine latch row | 93 each | 18.6 each |
| `cs0` to `cs31` | north edge to the coarse latch row | 110 each | 22.0 each |
| `qf0` to `qf30` | fine latch to its unit's select | 8 each | 1.6 each |
| `qc0` to `qc31` | coarse latch to its cell's select | 6 each | 1.2 each |

The nets that leave the core (`pd_late`, `clk_div`, `overrun` and `clk_out`) carry only their wire inside the core.
The logic's and the tree's own wiring is part of their loads in the benches.

## Receiver tree

The receiver tree lies outside the IP, but the static phase error is judged at its leaf, so the benches carry it as
the chip will have it. `clk_out` feeds 16 lanes through three levels of kit clock buffers:

```
clk_out ─┬─ 75 µm M4 ─ buf_8 ─ 200 µm M4 ─┬─ buf_8 ─ 100 µm M3 ─┬─ buf_4 ─ 100 µm M3 ─ 8 flop clock pins (lane)
         │   (trunk 0 of 4)                │  (branch 0 of 2)     └─ buf_4 ─ ... (lane 1)
         ├─ 75 µm M4 ─ trunk 1             └─ buf_8 ─ ...
         ├─ 75 µm M4 ─ trunk 2
         └─ 75 µm M4 ─ trunk 3
```

| Route | Layer | Length (µm) | R (Ω) | C (fF) |
|---|---|---|---|---|
| root leg, `clk_out` to a trunk buffer | Metal4 | 75 | 47 | 12.5 |
| trunk, to two branch buffers | Metal4 | 200 | 126 | 33.2 |
| branch, to two lane buffers | Metal3 | 100 | 154 | 18.3 |
| lane, to eight flop clock pins | Metal3 | 100 | 154 | 18.3 |

Resistance and capacitance per µm are those of the layer RC table of the OpenROAD flow's SG13G2 platform at
minimum width: Metal3 1.54 Ω and 0.183 fF, Metal4 0.63 Ω and 0.166 fF. Each route is three π sections
(spice/tree_wire.sp). These values do not move with the kit's resistor and capacitor corners, which describe rppd
and cap_cmim, so the crossings `ss_bcs` and `ff_wcs` test nothing of the wire. The crossing `metal_high` raises
the capacitance of every route of tree and replica by 10% together at typical transistors.

Only the lane that the benches measure carries real flops (sg13g2_dfrbp_1). Every other lane's pins are
sg13g2_inv_1, whose input (2.87 fF) is within 3% of the flop's clock pin (2.80 fF) in the kit's typical Liberty.
The loop and core benches carry the path from `clk_out` to one leaf and the other three trunks up to their branch
buffers' inputs (benches/loop/tree_root.sp), and the out_driver bench the whole tree (benches/rx_tree.sp).

The replica is one root-to-leaf path of this tree: the same buffers and routes, the sibling branch and lane
buffers' inputs, and the lane's pins. Its lane buffer is an sg13g2_buf_16 instead of a buf_4, so that `fb` rises
in about the time `fe` does. The delay this removes is restored with eleven sg13g2_inv_1 inputs on the lane
buffer's input, and two of the lane's eight pins are left off because the detector buffer's input and its 5 fF of
wire weigh about as much.

## Standby nets

The standby gates are small and sit together, apart from `run`, which comes down the west column from the north
edge, and `sleep`, which reaches both cells, div4, the overrun window and both halves of the detector buffer.

| Net | From, to | Length (µm) | Wire (fF) |
|---|---|---|---|
| `run` | north edge to the receiver's standby latch and the park inverter | 63 | 12.6 |
| `park` | park inverter to the settle flops and the sleep gate | 10 | 2.0 |
| `settle_clk` | settle gate to both settle flops | 5 | 1.0 |
| `settle1`, `settle2` | between the settle flops and the sleep gate | 5 each | 1.0 each |
| `sleep_n` | sleep gate to its inverter | 5 | 1.0 |
| `sleep` | standby gates to both cells, div4, the overrun window and both halves of the detector buffer | 206 | 41.2 |

## Inside the select bank

The two pulse drivers (one for each net, both fed from `pulse_pre`) stand at the west side of the settling block. Each of the two pulse nets runs along both fine
latch rows (2 × 43.5 µm), joined by a spine of 25 µm, and down 22 µm to the coarse latch row, which it follows for
144 µm. With 4 µm to the spine this gives 282 µm for each net.

| Net | Route | Length (µm) | Wire (fF) |
|---|---|---|---|
| `pulse`, `pulse_n` | along all 63 latches | 282 each | 56.4 each |
| `settle_1`, `settle_2` | stage to stage and to the pulse generators | 6 each | 1.2 each |
| `settle_3` to `settle_19` | stage to stage | 3 each | 0.6 each |
| `delay_1` to `delay_6` | stage to stage | 3 each | 0.6 each |
| `pulse_rise`, `pulse_rise_n`, `pulse_fall`, `pulse_fall_n`, `pulse_raw`, `pulse_pre`, `pulse_b` | gate to gate | 3 each | 0.6 each |
| `qf0_n` to `qf30_n`, `qc0_n` to `qc31_n` | inside the latch | 2 each | 0.4 each |
| `coarse_in_n` | inside the coarse line buffer | 3 | 0.6 |

The outputs `fine_in`, `coarse_in`, `qf*` and `qc*` are in the table of routes between blocks.

## Benches with the estimates

The estimates went in with commit 6f990da. Under the 56.4 fF of the pulse nets `pulse_n`, driven from `pulse`,
no longer opened the latches, so it now has its own driver (doc/notes/select-bank-pulse-load.md).

The `select_bank` bench prints `settle_margin_ps`, the time from the last moving fine select (`qf2` to `qf13`)
crossing mid-rail to the edge that loaded it crossing mid-rail at `fine_in`. It was run with
`signoff sim signoff/narix.toml select_bank --corner CORNER --samples 0`, on commit 6f990da and on the bank of
3c1fd74 with the same bench and no wire estimates (schematic with the extracted fine line in both).

| Corner | Margin, no estimates (ps) | Margin, with estimates (ps) | Settling delay, with estimates (ps) |
|---|---|---|---|
| typ | 155.3 | 129.7 | 654 |
| slow | 219.1 | 190.4 | 924 |
| fast | 114.7 | 95.7 | 472 |

Every margin stays above 50 ps, so the latch outputs are not buffered.

The code-step bench was run on commit 6f990da one case at a time (`python3 -m narix.code_step CASE` under the
corner's signoff environment, two runs at once), and compared with the `.ci/run` of 5a056c2. Each entry is the
rise and fall distance outside the span and the narrowest pulse.

| Corner, case | 5a056c2 | 6f990da, with estimates |
|---|---|---|
| typ, count 2 | 21.8, 13.5 ps, 49.0% | 24.7, 12.6 ps, 49.1% |
| typ, count 3 | 25.0, 1.2 ps, 49.1% | 22.4, 15.5 ps, 49.2% |
| typ, bypass, invert 0 | 96.7, 100.3 ps, 44.8% | 95.5, 98.6 ps, 44.8% |
| typ, bypass, invert 1 | 97.4, 99.1 ps, 45.3% | 97.6, 95.1 ps, 45.1% |
| slow, count 2 | 30.0, 18.9 ps, 48.8% | 34.0, 16.6 ps, 49.0% |
| slow, count 3 | 34.4, 89.5 ps, 46.8% | 32.3, 84.0 ps, 47.0% |
| slow, bypass, invert 0 | 126.2, 132.3 ps, 42.6% | 123.9, 134.7 ps, 44.7% |
| slow, bypass, invert 1 | 126.5, 137.2 ps, 42.9% | 124.7, 133.3 ps, 43.3% |
| fast, count 2 | 22.0, 5.1 ps, 49.6% | 17.3, 10.2 ps, 49.6% |
| fast, count 3 | 18.5, 15.9 ps, 49.5% | 17.5, 9.6 ps, 49.6% |
| fast, bypass, invert 0 | 14.7, 17.3 ps, 48.8% | 20.4, 14.8 ps, 48.9% |
| fast, bypass, invert 1 | 22.7, 7.2 ps, 48.9% | 20.4, 14.8 ps, 48.9% |

`edge_outside_ps` reads 98.6, 134.7 and 20.4 ps at typical, slow and fast (100.3, 137.2 and 22.7 before), and
`min_pulse_pct` 44.8, 43.3 and 48.9% (44.8, 42.6 and 48.8% before). The worst case at each corner moves by
less than 3 ps. The largest change of one case is the fall at typical and count 3 (1.2 to 15.5 ps), which is still
inside the 200 MHz scatter of about 20 ps. The row stays pending for the reasons in doc/notes/select-bank.md. The
code-step harness carries the routes of this floorplan between the blocks it holds.

The duty bench at typical (`signoff sim signoff/narix.toml duty --corner typ --samples 0`, commit 6f990da) gives
`duty_200_pct` 50.09% and `duty_50_pct` 49.94% (50.16 and 49.94% in the `.ci/run` of 5a056c2). That bench built
its own core from the blocks, so it carried the select bank's estimates but not the routes between blocks. It now
runs an instance of narix_core and carries every estimate, with 50.00% and 49.98% at typical on commit 5916bef
(doc/notes/duty-bench.md).

The standby and overrun benches include narix_core, so they carry every estimate. At typical on commit 6f990da
(`signoff sim signoff/narix.toml standby --corner typ --samples 0`, and the same for `overrun`) standby power reads
13.4 µW against 10.7 µW in the `.ci/run` of 5a056c2, with no runt at wake, and the overrun window misses no edge
and adds none. The 2.7 µW added in standby is the front end charging the 9.2 fF of `fe` at 200 MHz, since `fe`
keeps running while the gate is closed.

## What the estimates leave out

- The blocks are placed, not drawn. Every figure here is a schematic estimate and leaves a block when it is drawn,
  as the fine line's did.
- No coupling between routes is counted. The select routes run over the cells on upper metal.
- The decoupling capacitors sit in the free area east of the settling block. MIM capacitors could also sit over the
  cells, which would shrink the core.
