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

## The blocks bench at the crossings

The blocks bench stops at once at every crossing. `blocks.drift_temperatures` looks the corner's name up in
`logic_bench.DRIFTS`, which holds typ, slow and fast, and raises KeyError. signoff then prints the delay range
rows (cover_count_50, cover_count_250, cover_bypass_250, cover_bypass_400, coarse_over_count, fine_over_coarse,
cover_count_25) and the model rows as not measured, and `make crossings` fails until the bench knows the
crossings (crossing_blocks in signoff/pending). A drift inward from the crossing's temperature, as at slow and
fast, would be +30 C at slow_cold and ff_wcs and -30 C at fast_hot_low and ss_bcs.

Once it runs there, each blocks job will add about 7.5 minutes (the blocks job at slow in the `.ci/run` of
5a056c2). It runs up to three ngspice processes of its own, so a crossing can briefly hold five beside two other
jobs at `-j 3`.

## Trial at two crossings

We tried the job on five benches at two crossings, at commit 99cb4b0 on a machine shared with other runs:

```
make crossings CROSSINGS="slow_cold ff_wcs" CROSSING_BENCHES="ccdc overrun bbpd code_bank blocks" CROSSING_JOBS=1
```

runs/crossings.md holds what it printed. The rows of these benches, as signoff judged them (schematic):

| Row (limit) | slow_cold | ff_wcs |
|---|---|---|
| ccdc_count_corners (at most 0) | met, 0 | met, 0 |
| overrun_window (at most 0) | met, 0 | met, 0 |
| overrun_false (at most 0) | met, 0 | met, 0 |
| bbpd_rail (at most 10%) | met, 0.00035% | met, 1.06e-5% |
| delay range and model rows of blocks | not measured | not measured |

code_bank has no row and printed q_ok = 1 at both. The trial took 13 minutes on one process. The whole set,
`make crossings`, took 17 minutes and 45 CPU minutes for the twelve block benches at commit 1e91128, and the
blocks bench now adds its model runs at each crossing, since its relock drifts follow the corner's temperature.
The first whole run beside a `.ci/run` got too little CPU to end (runs/crossings.md).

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
point at slow and -40 C, so that row itself has no value there. Both stay open in signoff/pending
(crossing_fine_slow_cold, crossing_fine_bench).

rep_err follows the passives rather than the transistors, because the replica of the output driver uses rppd
and cap_cmim. At ss_bcs slow transistors meet a replica 15.8 ps early. It enters static_phase_error_corners
through the loop bench, which is not run at the crossings.
