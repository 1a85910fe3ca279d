# bbpd: the sampler holds its last decision over a band of skews

Open. Found in the loop bench at typical and checked with a short deck of the bbpd bench.

## What was seen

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
belongs to its own edge; the two directions differ because the detector's threshold depends on its last decision.
The transistor run shows the same: -12.1 ps read 0 after a run of decisions of 0, and -9.7 ps read 1 one edge
later.

A copy of the bbpd bench deck whose fb input holds four cycles at -40 or +40 ps and then steps to a test skew
(typical, same drivers as the bench) gave:

| Last decisions | Test skews that still read the old decision | Flips at |
|---|---|---|
| 1 (fb 40 ps early) | -20 to +6 ps | between +6 and +9 ps |
| 0 (fb 40 ps late) | -3 to +6 ps | between -6 and -3 ps |

So the sampler's threshold moves by 9 to 15 ps with its state. The bbpd bench itself starts each skew from a reset
and reports the middle of the band (+1.1 ps at typical). With the slower fb edges of the replica inside the core
the band is wider, 12 to 25 ps by the sweep.

## Cause (by reading the cell)

`nx_pd_sample` is a TSPC flop. Its output stage is dynamic and keeps its charge from the cycle before: when the
second stage is left near mid-rail by an fb edge close to the clock, the output stage's pull-up and pull-down
fight, and the charge that the output already holds decides the result.

## Effect and what stands

The static phase error rows take the larger skew of the two codes either side of the flip, in both directions, so
the band is inside the figure (18.4 ps at typical, worst over the five mismatch samples 19.9 ps, limit 40 ps). The
model's detector has no band: it flips at the bench's offset. The settling run dithers across the band, so the
loop bench compares its rest code with the middle of the sweep's two flips (`sweep_flip_fine`), not with the
upward flip alone.

## Next

A sampler whose evaluation starts from a reset state each cycle (a sense-amplifier flop, or a precharged output
stage), and a bbpd bench case that approaches the flip from both sides and prints the band, so the model can take
it as well.
