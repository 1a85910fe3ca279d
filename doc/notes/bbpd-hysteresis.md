# bbpd: the sampler holds its last decision over a band of skews

`nx_pd_sample` is a TSPC flop. Its output stage is dynamic and keeps its charge from the cycle before, so when an
fb edge close to the clock leaves the second stage near mid-rail, the output stage's pull-up and pull-down fight
and the charge that the output already holds decides the result. The detector therefore flips at a skew that
depends on its last decision, and a skew between the two flips keeps whatever it read last.

## How it was found

In the sweep of the loop bench at typical (schematic, `signoff sim signoff/narix.toml loop --corner typ`), the
decision flipped between fine 4 and 5 on the way up and between fine 3 and 2 on the way down:

| Direction | Code | Skew | pd_late |
|---|---|---|---|
| up | 4 | +0.5 ps | 1 |
| up | 5 | +7.2 ps | 0 |
| down | 4 | +1.1 ps | 0 |
| down | 3 | -10.6 ps | 0 |
| down | 2 | -18.4 ps | 1 |

The retimed output changes within 0.2 ns of the falling fe edge that follows each sample, so every decision
belongs to its own edge. The transistor run of the same bench showed the same: -12.1 ps read 0 after a run of
decisions of 0, and -9.7 ps read 1 one edge later.

## The band in the bbpd bench

The bbpd bench now prints the two flips beside `offset`. fb makes four edges at one end of the window (-40 or
+40 ps) and a fifth at the test skew, and the fifth decision is bisected ten times over -40 to +40 ps, as for
`offset`. Each flip is named by the decisions that came before it:

| Figure | Edges before the test edge | Decisions before it |
|---|---|---|
| `offset_after_late` | fb 40 ps early | `late` high |
| `offset_after_early` | fb 40 ps late | `late` low |

`offset` is unchanged: a fresh start with two edges at the test skew. Results with
`signoff sim signoff/narix.toml bbpd --corner CORNER --samples 0` (schematic), the same in the bbpd bench of the
`.ci/run` of 5a056c2:

| Corner | `offset` | `offset_after_late` | `offset_after_early` | Band |
|---|---|---|---|---|
| typ | +1.05 ps | +7.46 ps | -4.49 ps | 11.9 ps |
| slow | +0.51 ps | +9.57 ps | -5.90 ps | 15.5 ps |
| fast | +1.29 ps | +5.98 ps | -3.55 ps | 9.5 ps |

The bench took 65 s of CPU at each corner, against 31 s (typ and slow) and 26 s (fast) with `offset` alone.

The run-up runs are 25 ns long, so they take a 5 ps maximum step where the `offset` runs take 1.9 ps. With 1.9 ps
they gave +7.30 and -4.57 ps at typical and +9.49 and -5.98 ps at slow, at twice the CPU time. Steps of 10 and
20 ps moved a flip by up to 1 ps, so they were not used.

Inside the core the sweep places each flip only between two fine codes. In the loop bench of the `.ci/run` of
5a056c2 at typical the flips lie 10 to 22 ps apart (up between -1.6 and +5.3 ps, down between -11.7 and -16.7 ps,
schematic), which brackets the bench's 11.9 ps. The earlier sweep recorded at commit 980e564 gave 12 to 25 ps. The
replica drives fb with slower edges than the bench's inverter, which can widen the band.

## Effect and what stands

- The static phase error rows take the larger skew of the two codes either side of the flip, in both
  directions, so the band is inside the figure. The `.ci/run` of 5a056c2 gives 16.7 ps at typical and 18.9 ps
  at worst over the five mismatch samples (schematic, limit 40 ps), where the `.ci/run` recorded at commit 24dba51
  gave 18.4 and 19.9 ps.
- The settling run dithers across the band, so the loop bench compares its rest code with the middle of the
  sweep's two flips (`sweep_flip_fine`), not with the upward flip alone.
- The model's detector (`narix/model.py`) decides at every fe edge. It flips at `offset_after_late` after a
  decision of `late` high, at `offset_after_early` after one of `late` low, and at `offset` before its first
  decision. A bbpd run without either figure fails the model (doc/notes/model-agreement-slow.md gives the
  effect on settling).

## Next

A sampler whose evaluation starts from a reset state each cycle (a sense-amplifier flop, or a precharged output
stage) would remove the band.
