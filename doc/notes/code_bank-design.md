# code_bank: count and mode register

Eight `nx_tspc_dffk` flops register `c0` to `c5`, `inv` and `byp` on the rising edge of `strobe` (`clk_div_b` from div4). The logic launches new codes on the rising `clk_div` edge, two reference periods before the strobe, so setup and hold both have two reference periods of margin (5 ns at 400 MHz).

| Port | Dir | Function |
|---|---|---|
| `strobe` | in | `clk_div_b` |
| `c0` to `c5`, `inv`, `byp` | in | count, invert and bypass from the logic |
| `q0` to `q5` | out | count code, one code latch in each ccdc cell |
| `qinv`, `qbyp` | out | `invert` and `bypass` of the edge combiner |
| `vdd`, `vss` | supply | |

## Flop

`nx_tspc_dffk` is a nine-transistor TSPC flop with an inverter output and three weak keepers (0.15/0.5 um):

- a cross-coupled pair on `qn` holds the output while the strobe is low.
- a p keeper gated by `qn` holds `y` high while the strobe is high.
- an n keeper gated by `qn` holds `y` low through the clocked n device, so it acts only while the strobe is high and never fights the precharge.

The strobe stops high for the whole of standby and is low for 80 ns at a 25 MHz reference, so every state node must be static. The n keeper on `y` draws `y` down for a few picoseconds after a rising strobe that keeps a high output, until `qn` falls. It is sized so that this dip stays small against the stage 3 threshold.

## Results

Run with `signoff sim signoff/narix.toml code_bank --corner CORNER --samples 0` (schematic). The strobe is `clk_div_b` at 50 MHz: it comes through div4's output pair (an nx_inv_2 and an nx_inv_4) and carries the overrun window and 14.4 fF of wire. Each input comes through an nx_inv_1. `q0` to `q5` each drive an open code latch of each cell with its compare mux and 12 fF, and `qinv` and `qbyp` drive a real edge combiner and 10.2 fF. The open latches pass `q` on to the compare muxes, so `t_cq` is longest with the cells idle, as here. Five code words (all low, alternating, the inverse, all high, all low) are loaded, and every output is read 5 ns after each strobe and 2 ns before the next, 72 reads in all.

| Corner | t_cq (ps) | q_ok |
|---|---|---|
| typ | 321 | 1 |
| slow | 374 | 1 |
| fast | none | 0 |

At fast the flops miss every rising bit (doc/notes/code-bank-strobe-edge.md). With the strobe from one nx_inv_4
and 15 fF, the loaded outputs gave 282, 347 and 262 ps and `q_ok` = 1 at every corner (commit af61df5), and with
two nx_inv_1 gates on each `q` and no wire the bench gave 206, 259 and 169 ps.
