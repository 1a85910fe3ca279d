# Code-step bench

The code-step bench (`narix/code_step.py`, harness `benches/code_step/harness.sp`) runs the receiver, both cells,
the combiner, the select bank, the lines and the output driver into the tree's first level on transistors, with
the controller's select outputs driven by PWL sources with 40 ps edges. Each case holds a tracking carry pair,
coarse c with fine 30 against coarse c+1 with fine 18, and switches between them 17 times, 5/16 of a period apart,
so the carries up fall at eight phases of the input period and the carries down at the eight phases between them. The edges of `clk_out` before
the first switch and after the last give the old and new place of each polarity, and every edge in between must
lie within 15 ps of the span between them (`edge_outside_ps`); a missing or extra edge counts as half a period
outside. `min_pulse_pct` is the narrowest pulse over the same stretch.

Cases at each corner: count 2 at 200 MHz from coarse 12 (even) with `invert` 1, count 3 from coarse 13 (odd,
where the cell delay passes half a period) with `invert` 0, and bypass at 400 MHz from the code below the highest
one a lock there takes, at both `invert` settings.

## First run, before the lines take one code version per edge

Three cases at typical on the schematic (`python3 -m narix.code_step count3_invert0_coarse12
bypass_invert0_coarse17 bypass_invert1_coarse18` with the typical header of `signoff sim`):

| Case | Rise outside | Fall outside | Narrowest pulse |
|---|---|---|---|
| count 3, invert 0, coarse 12 | 103.0 ps | 105.9 ps | 46.3% |
| bypass, invert 0, coarse 17 | 106.9 ps | 110.9 ps | 40.6% |
| bypass, invert 1, coarse 18 | 107.9 ps | 107.6 ps | 41.4% |

The old and new places of this carry are about 2 ps apart, and edges land up to 111 ps off them, one coarse step,
as the plan's review of the code versions predicted: an edge that has passed the coarse turning cell meets the
new fine code, or one still before it meets the new coarse code with the old fine. The selects now go straight to
the lines, so this is the failure the carry registers must remove.

- The first bypass run gave 10 clock edges in 48 ns: the harness set `fref` after the deck's own value and ngspice
  kept the harness's 200 MHz. The harness now leaves `fref`, the codes and `tstart` to the including deck.

## Cost

The count 3 case took about 470 s of CPU and each bypass case about 240 s, so the 12 cases take about 80
core-minutes a corner, against the 15 that the plan expected. Three periods of lead and four of tail would cut a
sixth; the cells' rings are most of the rest.
