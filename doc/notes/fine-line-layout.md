# Fine line layout

## Design

The fine line is drawn by layout/fine_line.tcl, a Magic script that places the kit's MOS generators (`sg13g2::sg13_lv_nmos`, `sg13g2::sg13_lv_pmos`) as cells and wires them by hand. `make layout` writes build/layout/fine_line.gds and `make layout-png` draws doc/fine_line_layout.png from it.

The block has three rows of 3.45 um that share their rails:
- the 15 line_b units (odd selects) at the bottom,
- the six-stage chain in the middle, turned upside down so that its pmos sit on the vdd rail it shares with the bottom row,
- the 16 line_a units (even selects) at the top.

Every rail is 0.4 um of metal1 over a continuous tap strip with contacts along its length, ptap under vss and ntap under vdd, so the wells and the substrate are tied inside the block. The two vss rails are joined by a metal2 strap at the left end and the two vdd rails by one at the right end.

A unit is 2.42 um wide. The select inverter (0.3/0.13) sits on the left with one poly gate for both devices, contacted above the pmos, where the select jumper runs across to the pmos varactor's source and drain. The varactor pair (0.62/0.37) sits on the right with one poly gate, contacted above the nmos and taken by via1 to the line, which runs the length of its row on metal2. sel_b joins the inverter drains and the nmos varactor under the nmos. Stages 1 and 2 reach line_a, and stages 4 and 5 reach line_b, through metal2 drops across the rails.

Each chain stage has its sources on the outer contacts and its output in the middle. Its gates are joined in poly, with one contact between the pmos and nmos rows. The nmos of nx_fine_inv and nx_inv_2 are drawn as two 0.5 um fingers in place of the schematic's single 1.0 um finger, and LVS merges them.

| Port | Layer | Place |
|---|---|---|
| `in` | metal1 | left end of the chain row |
| `f0` ... `f30` | metal1 | select jumper of each unit, even in the top row, odd in the bottom row |
| `out` | metal1 | right of stage 6 |
| `vdd` | metal1 | top rail, left end |
| `vss` | metal1 | bottom rail, right end |

The `cw_*` wire estimates have left spice/fine_line.sp, since the extracted capacitance takes their place and LVS refuses ideal elements.

## Signoff

signoff/fine_line.toml holds the cell, its layout and its schematic (spice/fine_line.sp with the four leaf netlists from `make netlists`). The line keeps `parasitics = "c"`, because Magic's resistance extraction can fail on the MOS varactors.

The bench `fine` (benches/fine.sp) places the line as it sits in the core, ahead of the coarse line. The select bank's last two settling stages (nx_inv_1, nx_inv_2) drive it, and it is loaded by the coarse line's input buffer (nx_inv_2, nx_inv_4), the coarse line, the output driver, the tree replica with its bbpd input and the first level of the receiver tree, as in the loop harness. The coarse line, output driver and replica have no layout yet. A configuration of kind analog fails a row while any cell of its bench has no layout, so only the fine line is a cell of the configuration, and the deck includes the other blocks and their leaf netlists as fixtures. In the `.ci/run` of 5a056c2 signoff noted that the deck holds 30 kit devices that are in no layout.

`in` falls at 0.2 ns and rises at 2.7 ns, half a 200 MHz period later, and the rise is measured. The fine range is r_31 - r_0 from the fine line's input to its output, at coarse code 9. The coarse steps are measured in the same deck, from `in` to the coarse line's output. In benches/coarse_line.sp the largest rising step is 27 to 28 at typ (114.1 ps), 13 to 14 at slow (158.2 ps) and 9 to 10 at fast (83.0 ps), and every odd to even step lies within 2% of these. The bench measures all three steps at every corner and divides by the largest.

We tried two shorter stimuli first:
- A rise straight from the operating point gave coarse steps 2 to 3 ps shorter (111.0 against 113.3 ps at typ, 154.8 against 157.5 ps at slow).
- A rise 1 ns after the fall, as in the coarse line's own bench, cut the fine range at slow from 342 ps to 314 ps, because the fall is still inside the fully loaded line.

## Results

In the `.ci/run` of 5a056c2, `signoff run signoff/fine_line.toml -j 2` passed DRC, LVS (136 devices and 35 ports), extraction and the rows. The block is 41.12 by 10.95 um (450.26 um²), with 68.2 fF of extracted wiring. The `fine` bench of that run gave, on the extracted line:

| Corner | r_0 | r_31 | Fine range | Coarse step | Range over step |
|---|---|---|---|---|---|
| typ | 483.5 ps | 734.2 ps | 250.7 ps | 113.7 ps | 2.205 |
| slow | 703.1 ps | 1045.2 ps | 342.2 ps | 157.3 ps | 2.175 |
| fast | 345.1 ps | 537.4 ps | 192.3 ps | 81.6 ps | 2.355 |

The row needs at least 1.2, and the project row `fine_over_coarse_search` at least 2.1.

Until commit b09695f the bench drove the line from the coarse line's output, and r_0 and r_31 were taken from there. The run of the drawn line at commit b8573a8 gave the figures below. The schematic column comes from `signoff sim signoff/fine_line.toml fine --corner typ,slow,fast --schematic` at that commit, without the old wire estimates, and the extracted range was 8 to 9% below the schematic's at every corner.

| Corner | r_0 | r_31 | Fine range | Coarse step | Range over step | Schematic |
|---|---|---|---|---|---|---|
| typ | 499.4 ps | 750.4 ps | 251.0 ps | 113.3 ps | 2.215 | 2.432 |
| slow | 725.5 ps | 1068.0 ps | 342.5 ps | 157.5 ps | 2.175 | 2.371 |
| fast | 355.6 ps | 547.9 ps | 192.3 ps | 81.7 ps | 2.354 | 2.600 |

## Failures on the way

| Check | What failed | Cause | Fix |
|---|---|---|---|
| LVS | line_b split, the first two bottom units on gate nets of their own | the line_b metal2 started at the stage 4 drop, right of those units | each line starts at the leftmost of its gates and drops |
| DRC Gat.b | 24 poly notches of 0.04 um | a 0.14 um poly bridge between each stage's input contact pad and its first gate left a gap above and below it | the bridge is as tall as the contact pad (0.30 um) |
| DRC M1.e | 62 metal1 spaces under 0.22 um | 0.5 um rails ran more than 1 um beside the select and sel_b jumpers at 0.21 and 0.18 um | rails narrowed to 0.4 um |
| DRC M2.b | one metal2 space of 0.14 um | a line via's metal2 pad stood 0.045 um out of the line next to the stage 4 drop | the line vias are turned so their metal2 lies along the line, and the line moved up 0.03 um so the via's metal1 clears the varactor contacts |

Two generator and tool quirks are handled in the script and the Makefile:
- The MOS generator centres its cell on the whole extent, poly contact included, so one gate contact moves the diffusion 0.095 um away from it. The script places devices by their diffusion centre and adds the offset.
- Magic stops a batch script at its first error and still exits 0. `make layout` removes the GDS first, runs Magic with no input, and fails if the GDS does not come back.
