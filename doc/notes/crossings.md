# Block benches at the corner crossings

The three corners pair slow transistors with a hot die and worst-case passives, and fast transistors with a cold
die and best-case passives. The specification's ranges also allow the crossings below. We run every block bench
once at each of them, outside CI, with `make crossings`.

| Crossing | Transistors | Supply | Temperature | Res and cap | HBT |
|---|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs | wcs |
| fast_hot_low | ff | 1.14 V | 125 C | bcs | bcs |
| ss_bcs | ss | 1.14 V | 125 C | bcs | wcs |
| ff_wcs | ff | 1.26 V | -40 C | wcs | bcs |

## How the crossings are run

Res and cap are set only by a corner, and the locked limits hold the three corners, so the crossings have
configurations of their own. signoff/crossing_corners.toml holds the four crossings. signoff/crossings.toml
includes signoff/narix.toml (and with it the locked limits, the cells and the benches) and the crossing corners;
signoff/fine_line_crossings.toml includes signoff/fine_line.toml and the same corners, for the drawn line's `fine`
bench on the extracted line. Neither is ever given to `signoff run`.

`make crossings` calls, once for each crossing:

```
signoff sim signoff/crossings.toml BENCHES --corner CROSSING --samples 0 -j 3 --out build/crossings/crossings/CROSSING
signoff sim signoff/fine_line_crossings.toml fine --corner CROSSING --samples 0 -j 3 --out build/crossings/fine_line_crossings/CROSSING
```

signoff prints the figures of every run and the verdict of every row that reads one of the benches, and
runs/crossings.md keeps that text under the commit and the command. No project code reads the figures or the
verdicts. The job fails when any of the runs exits non-zero. Note that:

- There is one run a crossing because a row's line gives the worst over all the corners of its run.
- `--corner` replaces each row's own corners, so a row given at typ only (random_jitter) is printed at the
  crossing as well.
- `--samples 0` leaves out the mismatch rows (ccdc_count).

The benches are the thirteen block benches (ccdc, div4, coarse_line, fine_line, select_bank, bbpd, pd_buffer,
edge_combiner, out_driver, rx_buffer, ccdc_overrun, code_bank, overrun), the blocks bench, which turns the line and ccdc
figures into the delay range rows and the model's lock rows, and the drawn line's `fine` bench. Not run: standby, duty and clk_pattern (whole core
or long benches), loop, code_step and loop_full (command benches of the whole core), logic and flow (no
corners). The fine line is simulated from its extracted layout (capacitance only), every other block from its
schematic.

## Record at commit 81923c6

`make crossings` ran whole at commit 81923c6 (clean tree, runs/crossings.md) with `-j 3`, beside only a few
single ngspice runs of our own, and took about 45 minutes. Every bench ran at every crossing, with no time-out.
signoff judged every row of these benches met at every crossing except two, both open in signoff/pending:
`random_jitter` (not built, no figure) and `fine_over_coarse_search` at slow_cold. Figures as printed (schematic,
the fine line extracted; the model rows from the phase-domain model on those block tables):

| Figure (row, limit) | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| rep_err of out_driver, ps (within 5, the replica's budget) | -0.35 | +1.15 | +0.62 | +0.56 |
| added_mismatch of pd_buffer, ps (within 5, the detector input path's budget) | +6.41 | -1.41 | +2.00 | +1.96 |
| settle_margin_ps of select_bank | 183.3 | 124.9 | 190.4 | 95.7 |
| span_count_50_ns (cover_count_50, at least 10) | 22.16 | 21.28 | 22.13 | 21.16 |
| span_count_250_ns (cover_count_250, at least 2) | 6.03 | 5.35 | 5.80 | 5.30 |
| span_bypass_400_ns (cover_bypass_400, at least 1.25; the 250 MHz span is the same) | 4.88 | 3.47 | 5.12 | 2.71 |
| coarse_range_per_count_step (coarse_over_count, at least 1.2) | 7.97 | 6.81 | 7.02 | 7.76 |
| fine_range_per_coarse_step (fine_over_coarse, at least 1.2) | 1.77 | 2.69 | 2.14 | 2.29 |
| range_per_coarse_step of the drawn line (fine_over_coarse_search, at least 2.1) | 1.79 | 2.71 | 2.15 | 2.33 |
| cold_lock_50_cycles, cold_lock_400_cycles (at most 512) | 344, 228 | 348, 212 | 332, 228 | 348, 212 |
| relock_200_cycles (relock_standby, at most 256) | 100 | 104 | 104 | 108 |
| span_count_25_ns, cold_lock_25_cycles (stretch) | 40.6, 360 | 32.5, 360 | 41.9, 348 | 22.8, 364 |

The rows ccdc_count_corners, overrun_window, overrun_false, bbpd_rail, bbpd_sense_early and bbpd_sense_late were
met at all four. `rep_err` stays within 1.2 ps of zero at every crossing, where the replica of the earlier
design read +16.4 ps at slow_cold and -15.8 ps at ss_bcs (section below). The detector buffer's halves differ by
6.4 ps at slow_cold, over the 5 ps that the static phase error budget gives the detector's input path
(crossing_pd_buffer in signoff/pending). At slow_cold the fine range over the largest coarse step, 1.79 on the
drawn line, meets fine_over_coarse but not the 2.1 that the second fine search needs (crossing_fine_slow_cold).

## Failures on the way

- The blocks bench stopped at once at every crossing: it looked the corner's name up in a table of drift
  temperatures that held typ, slow and fast alone. Its relock drifts now follow the corner's temperature.
- At slow_cold the select_bank deck, which the blocks bench runs too, found no operating point
  (doc/notes/select-bank-operating-point.md); a 1 TOhm shunt on every node mends it.
- The first whole run, beside a `.ci/run`, got too little CPU: two crossings ended, one of them with time-outs of
  the blocks, bbpd and ccdc runs. The record above ran on a machine without CI.
- The drawn line's `fine` bench stopped in its first operating point at slow_cold at commit ce36b6d. At
  81923c6 it runs there, through signoff/fine_line_crossings.toml.

## Figures of the former method

Up to commit 1e91128 a project script ran the block benches at the crossings, judged their figures itself and
computed the delay range from the ccdc and line figures with the blocks bench's own functions. Its last record
(`make crossings` at 1e91128, clean tree, the fine line extracted, every other block from its schematic) is in
the history of runs/crossings.md. These figures were not judged by signoff:

| Figure (row, limit) | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| span_count_50_ns (cover_count_50, at least 10) | 22.17 | 21.29 | 22.13 | 21.16 |
| span_count_250_ns (cover_count_250, at least 2) | 6.04 | 5.35 | 5.80 | 5.30 |
| span_bypass_250_ns and span_bypass_400_ns (at least 2 and 1.25) | 4.89 | 3.48 | 5.12 | 2.71 |
| coarse_range_per_count_step (coarse_over_count, at least 1.2) | 7.97 | 6.81 | 7.01 | 7.76 |
| fine_range_per_coarse_step (fine_over_coarse, at least 1.2) | 1.80 | 2.70 | 2.16 | 2.31 |
| span_count_25_ns (cover_count_25, stretch, at least 20) | 40.6 | 32.5 | 41.9 | 22.8 |
| rep_err of out_driver (no row of its own) | 16.4 ps | -11.6 ps | -15.8 ps | 12.5 ps |

At slow_cold the fine range over the largest coarse step, 1.80, meets fine_over_coarse but is under the 2.1 that
the second fine search needs (fine_over_coarse_search of signoff/fine_line.toml). Going from 125 C to -40 C at ss
and 1.14 V, the fine range shrank by 19% (340.9 to 277.0 ps) while the largest coarse step moved by 2%
(`signoff sim signoff/narix.toml fine_line coarse_line --corner slow` against the slow_cold run, on the tree of
commit ce36b6d with uncommitted changes). The `fine` bench of signoff/fine_line.toml fails its first operating
point at slow and -40 C at that commit, so that row itself had no value there.

rep_err follows the passives rather than the transistors, because the replica of the output driver uses rppd
and cap_cmim. At ss_bcs slow transistors meet a replica 15.8 ps early. It enters static_phase_error_corners
through the loop bench, which is not run at the crossings.

## With the metal tree and the replica of one tree path

Commit d358a9e adds the crossing `metal_high` (typical transistors, the capacitance of every route of tree and
replica 10% high). runs/crossings_d358a9e.md holds what ran: every block bench at slow_cold, and the out_driver,
pd_buffer and select_bank benches at the other four crossings (schematic). Every row met there except
`random_jitter` (not built).

| Crossing | `rep_err` (ps) | `added_mismatch` (ps) | `settle_margin_ps` |
|---|---|---|---|
| slow_cold | +3.3 | -0.4 | 137.8 |
| fast_hot_low | -0.2 | +2.0 | 85.0 |
| ss_bcs | -2.7 | -0.7 | 142.7 |
| ff_wcs | +4.5 | +3.1 | 62.6 |
| metal_high | +1.6 | +1.4 | 92.1 |

The tree and the replica hold no rppd or cap_cmim any more, so ss_bcs and ff_wcs give the same `rep_err` as slow and
fast. A whole `make crossings` on an idle machine did not fit in the time left beside CI.
