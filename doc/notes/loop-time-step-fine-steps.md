# Fine steps in the core runs: an artifact of the 20 ps time step

## What was seen

In the loop bench's sweep at typical (the CI run of 5a056c2, schematic with the extracted fine line) the skew
moved by about 5 and 11 ps a code near the lock, alternately, while the fine line bench gives 7.2 and 9.3 ps
(the units on `line_b` add more than those on `line_a`, because `line_b` rises on the measured edge). The
settling run of the same CI run showed the same kind of pattern with different values (10.9, 5.2, 10.1 and
6.5 ps from fine 30 down), and its 4 LSB step near zero was 30.5 ps where the sweep's was 32.2 ps.

## Cause

The core decks run with a 20 ps maximum time step and `xtrtol=7`, and their delay then depends on where an edge
falls between the time points. In the same sweep, `fb` minus `fine_out`, a path whose circuit does not change
with the fine code, read 1227.6 to 1230.3 ps. Plotted against the time of the `fine_out` edge modulo 20 ps it is
one smooth curve, highest near 12 ps and lowest near 3 ps. A fine step of about 8 ps moves the edge by 40% of
that grid, so consecutive codes land on alternate sides of the curve.

A deck of the fine line, driven by the select bank's last settling stages and followed by the coarse line input
buffer, the coarse line at code 4, the output driver, the first tree level and the replica, was run at codes 8
to 18 with the extracted line and the typical models of 5a056c2 (ngspice by hand, outside CI):

| Maximum step, trtol | `fine_out` to `fb` over the codes | Steps of `fine_in` to `fb`, codes 8 to 14 |
|---|---|---|
| 20 ps, 7 (the loop decks) | 1224.0 to 1227.1 ps | 6.6, 11.1, 5.3, 11.6, 5.7, 9.4 ps |
| 20 ps, 1 | 1220.1 to 1222.1 ps | 6.3, 10.4, 7.5, 7.7, 8.4, 8.4 ps |
| 10 ps, 7 (the fine line bench) | 1217.3 to 1217.8 ps | 7.2, 9.5, 7.2, 9.4, 7.1, 9.3 ps |
| 2 ps, 7 | 1215.0 ps (codes 8 to 10) | 7.2 ps (8 to 9) |

So the 5 and 11 ps steps are numerical. The line itself steps as its bench says, and the core's path from
`fine_out` to `fb` comes out 9 to 12 ps long at 20 ps and ±1.5 ps from code to code.

## What follows

- The fine line bench already runs at 10 ps and needs no change for this.
- Every skew of the held-code runs, the sweep and the settling run carries up to ±1.5 ps of this scatter, and a
  fixed part of about 10 ps that the held-code anchor takes out.
- The settling agreement hangs on where a 4 LSB overshoot lands against the 4 LSB window near zero, which at
  typical is within 2 ps of the window's edge (doc/notes/model-agreement-typical.md), so this scatter alone can
  move the row by 9 cycles.
- A 10 ps step in the core decks would bring the scatter to ±0.25 ps. It was not run: the settling run takes
  about 28 minutes at 20 ps, and the quiet stretches between edges, which set its time points, would double.

## The whole core's delay

The held-code deck of the loop bench at typical (count 2, coarse 8, fine 21, the deck of the `.ci/run` of
bdbb1cb run again by hand with KLU, schematic) was run at three maximum steps:

| Maximum step | `fb` after `fe`, last five edges | CPU time |
|---|---|---|
| 40 ps | 204 to 208 ps | 283 s |
| 20 ps (the core decks) | 83.7 to 84.2 ps | 367 s |
| 10 ps | 47.7 to 47.8 ps | 534 s |

So the delay of the whole core at 20 ps lies about 36 ps above the 10 ps figure, far more than the fine-line path
alone. It is part of the 85 ps by which the core's skew at the model's lock codes misses the block tables at
typical (`model_fixed_delay_error_ps`), which puts the zero-skew code 11 codes from that lock, and the loop's
figures are taken relative to a held-code anchor of the same deck. The static phase error, the duty cycle and the code steps are read from edges
of one run each. Which block carries the difference, and how much of it reaches those figures, was not run down,
nor was a 5 ps run made.
