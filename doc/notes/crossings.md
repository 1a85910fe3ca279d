# Block benches at the corner crossings

The three corners pair slow transistors with a hot die and worst-case passives, and fast transistors with a cold
die and best-case passives. The specification's ranges also allow the crossings below. We ran each block's own
bench once at each of them, outside CI, with `make crossings`.

| Crossing | Transistors | Supply | Temperature | Res and cap | HBT |
|---|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs | wcs |
| fast_hot_low | ff | 1.14 V | 125 C | bcs | bcs |
| ss_bcs | ss | 1.14 V | 125 C | bcs | wcs |
| ff_wcs | ff | 1.26 V | -40 C | wcs | bcs |

## How the crossings are run

`signoff sim` can move the supply and temperature of a corner (`--corner slow --at temp=-40`), but res and cap
are set only by a corner, and the corners of narix.toml come from its locked include. So signoff/crossings.toml
holds the four crossings as corners and nothing else. `python3 -m narix.crossings` writes build/crossings/run.toml,
which includes it and copies the cells and the block benches of narix.toml as they stand, checks it with
`signoff validate` and runs `signoff sim build/crossings/run.toml BENCH --corner CROSSING` for every block bench
and crossing, three at a time.

The figures are judged against the rows of narix.toml and its include that hold at every corner without
mismatch samples:

- ccdc_count_corners reads the ccdc bench, and overrun_window and overrun_false read the overrun bench.
- The delay range rows (cover_count_50, cover_count_250, cover_bypass_250, cover_bypass_400, coarse_over_count,
  fine_over_coarse and the stretch row cover_count_25) are computed from the ccdc, coarse_line and fine_line
  figures by the blocks bench's own functions (`blocks.corner_tables` and `blocks.coverage`).
- A bench that crashes, or lacks a figure that a row or the blocks bench reads, is "no value".
- "no row" marks a bench whose figures no such row reads on their own. Its functional figures are reported
  below.

The other benches were not run. duty, clk_pattern and standby are whole-core or long benches rather than single
blocks, and blocks, loop, code_step, loop_full and logic are command benches. The model rows (cold_lock_50,
cold_lock_400, relock_standby), the loop rows (lock, static phase error, model agreement) and the duty rows are
therefore not judged at the crossings.

## Outcome

The run (`make crossings`, runs/crossings.md) was made at commit ce36b6d on a working tree with uncommitted
changes to benches, spice and narix.toml, which runs/crossings.md lists. In that tree narix.toml gives the fine
line its layout, so the fine_line figures come from the extracted line (capacitance only) and every other block
is simulated from its schematic. All 44 runs printed their figures, every judged line passed, and no block
stopped working.

| Figure (row, limit) | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| miscounted_codes (ccdc_count_corners, 0) | 0 | 0 | 0 | 0 |
| overrun missed and false edges (overrun_window, overrun_false, 0) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| span_count_50_ns (cover_count_50, at least 10) | 22.08 | 21.62 | 22.03 | 21.35 |
| span_count_250_ns (cover_count_250, at least 2) | 6.03 | 5.34 | 5.79 | 5.28 |
| span_bypass_250_ns and span_bypass_400_ns (at least 2 and 1.25) | 4.89 | 3.48 | 5.12 | 2.71 |
| coarse_range_per_count_step (coarse_over_count, at least 1.2) | 8.00 | 6.86 | 7.06 | 7.82 |
| fine_range_per_coarse_step (fine_over_coarse, at least 1.2) | 1.80 | 2.70 | 2.16 | 2.31 |
| span_count_25_ns (cover_count_25, stretch, at least 20) | 40.4 | 32.3 | 42.3 | 22.6 |

The benches without a row read as at the corners at every crossing: code_bank gives q_ok = 1, div4 gives
reset_ok = 1 and duty figures from 50.0 to 50.2%, bbpd reads late_at_early = 1 and late_at_late = 0
with an offset from -2.9 to 7.3 ps, ccdc_overrun gives overrun_hi above 0.999 and overrun_lo under 0.001, and the
receiver passes no edge while gated (gated_edges = 0).

## Fine range at slow and cold

No row of narix.toml is missed, but the fine line comes close to a row of signoff/fine_line.toml. At slow_cold,
fine_range_per_coarse_step is 1.80. That meets fine_over_coarse (at least 1.2), but it is under the 2.1 that
the second fine search needs (fine_over_coarse_search, judged on the extracted line in the `fine` bench). For
comparison we ran the same fine_line and coarse_line benches at the slow corner itself, on the same tree
(`signoff sim signoff/narix.toml fine_line coarse_line --corner slow`):

| Figure | slow (125 C) | slow_cold (-40 C) |
|---|---|---|
| fine_line range | 340.9 ps | 277.0 ps |
| fine_line lsb_max | 12.4 ps | 10.3 ps |
| coarse_line step_max | 158.2 ps | 154.3 ps |
| fine_range_per_coarse_step | 2.16 | 1.80 |

Going from 125 C to -40 C at ss and 1.14 V, the fine range shrinks by 19% while the largest coarse step moves by
only 2%, so the ratio falls. The figures do not show the mechanism. A likely one is the higher threshold at
-40 C, which shrinks the inversion region of the MOS varactors as a lower supply does (fine-line-range.md).

The `fine` bench of signoff/fine_line.toml is not part of `make crossings`. We ran it once by hand at
`signoff sim signoff/fine_line.toml fine --corner slow --at temp=-40`. Its first transient (code 9 with the fine
selects low) failed its operating point ("source stepping failed", then "Timestep too small; initial timepoint:
trouble with node in"), so r_0 is missing and the bench gave no value for fine_over_coarse_drawn and
fine_over_coarse_search. The later transients of the same run converged. The same deck at `--corner slow` met
both rows with 2.176. Once that bench converges at slow_cold, the line figures above point to a miss of
fine_over_coarse_search (about 1.8 against 2.1). The fine search would then lose its reach of two coarse steps
at a cold slow die.

## Passives against transistors

The passives crossings leave the line benches exactly where the transistors' own corner puts them. ss_bcs gave
the same coarse_line and fine_line figures as the slow corner to every printed digit, because the lines hold no
kit resistor or capacitor. The replica of the output driver uses rppd and cap_cmim, and its error follows the
passives rather than the transistors:

| Crossing | Res and cap | rep_err |
|---|---|---|
| slow_cold | wcs | 16.4 ps |
| ff_wcs | wcs | 12.5 ps |
| fast_hot_low | bcs | -11.6 ps |
| ss_bcs | bcs | -15.8 ps |

No row reads rep_err on its own. It enters static_phase_error_corners (at most 40 ps) through the loop bench,
which was not run at the crossings. At ss_bcs, slow transistors meet a replica 15.8 ps early.

## Open items

- The `fine` bench gives no value at slow_cold because of its first operating point. Until it converges there,
  fine_over_coarse_search at slow_cold is unmeasured, and the line benches predict a miss.
- The model, loop and duty rows were not run at the crossings.
- The first run was made on a dirty tree that changed during the run, before the select bank was built. It was
  repeated at commit 1e91128 on a clean tree (below).

`make crossings` took 103 CPU minutes (39 minutes on three processes). The hand runs took 4.2 minutes (fine at
slow_cold), 3.8 minutes (fine at slow) and 4.4 minutes (fine_line and coarse_line at slow).

## Rerun at a clean commit

`make crossings` at commit 1e91128 (tree clean, the single select bank, the ccdc bench at a 28th of the ring period,
the bbpd run-ups) ran every block bench including `select_bank` at the four crossings in 17 minutes on three
processes and 44.7 CPU minutes, on an otherwise idle machine. Every row it reads passed, and the select bank moved
its code across a carry at every crossing (`code_moved` 1, settling delay 792 ps at slow_cold and 534 ps at
fast_hot_low). The fine range over the largest coarse step is 1.80 at slow_cold, 2.70 at fast_hot_low, 2.16 at
ss_bcs and 2.31 at ff_wcs, so the two open items above stand.

An earlier run at commit 728e89c, before the crossings took the select bank bench, ran at nice 19 beside a `.ci/run`. Its overrun bench gave no value at slow_cold
and fast_hot_low, because ngspice had not finished within signoff's time-out, and that record was discarded.
