# Receiver clock skew

The rising edge of `clk` comes from the rising `fe` through the standby NAND and one inverter, and the rising edge of `clk_b` comes from the falling `fe` through the same NAND and two inverters. The two delays must agree within 20 ps, because their difference becomes duty error in the cycle-controlled unit.

## What failed

The first distribution drove `clk` with an nx_inv_2 and `clk_b` with two nx_inv_1. At typical the `clk` rise came 25 ps ahead of the `clk_b` rise (`skew_clk` = -24.8 ps). With an nx_inv_1 on `clk` the sign turned and the skew was +8 ps, which meets the limit but leaves little margin for mismatch.

## Fix

We added nx_rx_driver (Wp 1.15 um, Wn 0.58 um), a single slow stage sized between nx_inv_1 and nx_inv_2, so that it matches the two fast stages of `clk_b`. The driver also loads `gate_n`, which moves both edges, so the size was set by simulation of the whole buffer. The blocks bench of the `.ci/run` of 5a056c2 gives the figures below (schematic).

| corner | t_clk (ps) | t_clkb (ps) | skew_clk (ps) |
|---|---|---|---|
| typ | 135.6 | 135.2 | 0.4 |
| slow | 188.5 | 190.1 | -1.6 |
| fast | 98.8 | 97.2 | 1.6 |

Two mismatch samples at typical (first cut, commit 1e7b85b) gave a skew between -2.5 ps and 0 ps.

## With the core's loads

The table above was taken with stand-in loads (an nx_inv_2 on `clk_b`, three inverters on `clk`). In the core
`clk` drives the start and overrun flop clocks of cell A, the combiner's clock inverter, div4's clock buffer and
15.2 fF, and `clk_b` the two flop clocks of cell B and 9.2 fF (doc/notes/bench-loads.md). With these loads
(`signoff sim signoff/narix.toml rx_buffer --corner CORNER --samples 0`, commit af61df5, schematic) `clk_b` lags:

| corner | t_clk (ps) | t_clkb (ps) | skew_clk (ps) |
|---|---|---|---|
| typ | 166.4 | 171.8 | -5.3 |
| slow | 231.0 | 242.0 | -11.0 |
| fast | 120.2 | 122.9 | -2.7 |

This is still inside 20 ps, but half of it is used at slow. The driver sizes were not changed.
