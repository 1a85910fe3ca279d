# Replica against a metal receiver tree

The receiver tree of the benches is now kit clock buffers and metal routes (doc/floorplan.md, Receiver tree), and
the replica is one root-to-leaf path of it. Figures below are from the out_driver and pd_buffer benches, schematic,
run with `signoff sim signoff/narix.toml BENCH --corner C` (the crossings with signoff/crossings.toml), and the
variants by hand on the decks that signoff wrote.

## Exact copy

A copy of the path, the lane buffer an sg13g2_buf_4 with the lane's 100 µm of Metal3 and eight pins, tracks the
leaf well but lands late by the detector buffer's input on `fb`: `rep_err` +7.3, +9.7 and +5.4 ps at typical, slow
and fast. Its `fb` rises in 84 ps where `fe` rises in 32 ps, and the detector buffer's halves then differ by 30 ps
(`added_mismatch`, typical).

## Stronger lane buffer

With an sg13g2_buf_16 in the lane `fb` rises in 33 ps, but the replica runs 28 ps early at typical. We restored
the delay with gate inputs on the lane buffer's input:

| Restoring load | typ | slow | fast | slow_cold | fast_hot_low |
|---|---|---|---|---|---|
| ten sg13g2_buf_4 inputs | +0.5 | -5.2 | +3.0 | -0.2 | -1.7 |
| ten sg13g2_buf_4 inputs on the branch buffer's output instead | -4.1 (nine) | -9.6 | -2.5 | -5.4 | |
| ten sg13g2_inv_1 inputs | +1.4 | -4.4 | +3.8 | +1.1 | -1.0 |

(`rep_err` in ps.) Every variant leaves a spread of 7 to 8 ps from slow to fast: the tree's buf_4 into its heavy
lane load slows more at slow than the buf_16 into the same load does, and gate loads on the stage before do not
make up all of it. The metal route alone would make it worse, because its delay does not scale with the
transistors at all. The spread fits in ±5 ps only when centred.

With ten inv_1 inputs and all eight pins, the detector buffer's halves still differed by 5.1 ps at fast, because
`fb` (29 ps) rose slower than `fe` (24 ps) there.

## Fix

The lane keeps six of its eight pins, because the detector buffer's input and its 5 fF wire weigh about as much as
the other two, and eleven inv_1 inputs restore the delay. `fb` rises in 30, 37 and 25 ps at typical, slow and fast
against 32, 44 and 24 ps for `fe`.

| Corner | `rep_err` (ps) | `added_mismatch` (ps) |
|---|---|---|
| typ | +2.6 | +1.2 |
| slow | -2.7 | -1.1 |
| fast | +4.5 | +3.0 |
| slow_cold | +3.3 | -0.8 |
| fast_hot_low | -0.2 | +1.9 |
| metal_high | +1.6 | +1.3 |

The margin to 5 ps is thin at fast. A lane buffer between buf_4 and buf_16 with a matching edge would be the
next thing to try, but the kit has none in between other than buf_8, whose edge at this load (36 ps with four pins)
left the same spread.
