# Fine line range over corners

The varactor line spreads less over corners than the coarse step. Between typical and slow the range grows by about 1.35 times, while the nominal coarse step grows by 1.5 times (110 to 165 ps). The unit's capacitance change is 6% lower at the slow corner and 10% higher at the fast corner, because the inversion region shrinks with a higher threshold and a lower supply. Longer-channel and stacked drivers did not move the spread.

A unit sized for 2.3 coarse steps at typical gave only 2.06 steps at slow, under the 2.1 minimum. We sized the unit for the slow corner instead, so typical and fast carry more range than needed:

| Corner | Range | Nominal coarse step | Range over step |
|---|---|---|---|
| typ | 279 ps | 110 ps | 2.54 |
| slow | 378 ps | 165 ps | 2.29 |
| fast | 215 ps | 77 ps | 2.80 |

The typical LSB is 7.4 to 10.9 ps as a result.
