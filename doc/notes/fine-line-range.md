# Fine line range over corners

A fine unit sized for 2.3 coarse steps at typical gave only 2.06 steps at slow, under the 2.1 that the second fine
search needs (`fine_over_coarse_search`).

## Cause

The varactor line spreads less over corners than the coarse step. Between typical and slow the range grew by about
1.35 times, while the nominal coarse step of the architecture grows by 1.5 times (110 to 165 ps). The unit's
capacitance change is 6% lower at the slow corner and 10% higher at the fast corner, because the inversion region
shrinks with a higher threshold and a lower supply. Longer-channel and stacked drivers did not move the spread.

## Fix

We sized the unit for the slow corner instead, so typical and fast carry more range than needed. At the first cut
(commit 1e7b85b, schematic with its wire estimates, range over the nominal coarse step) this gave:

| Corner | Range | Nominal coarse step | Range over step |
|---|---|---|---|
| typ | 279 ps | 110 ps | 2.54 |
| slow | 378 ps | 165 ps | 2.29 |
| fast | 215 ps | 77 ps | 2.80 |

The blocks bench of the `.ci/run` of 5a056c2 gives 2.19, 2.16 and 2.31, because it divides the range of the drawn
and extracted line (249.8, 340.9 and 191.3 ps) by the largest coarse step of the coarse line bench on the schematic
(114.1, 158.2 and 83.0 ps) where the table above divides the schematic range by the nominal step. In that run the
typical LSB of the extracted line is 6.8 to 9.6 ps, against 7.4 to 10.9 ps at the first cut.
