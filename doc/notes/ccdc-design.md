# Cycle-controlled delay cell (ccdc)

## Design

A rising edge on `trig` clocks the start flop (`sg13g2_dfrbpq_1`, D tied high), and `run` enables a NAND-gated ring of one NAND2 and four inverters. A 6-bit synchronous TSPC counter counts rising edges of `ck`, a buffered copy of ring node r2. The code is held in six static latches that are transparent only while the cell is idle, so a code change during a count is never seen. Pass-gate equality cells, two NAND3 and an OR2 give `miss`, which is low while the count equals the code.

The done flop samples `miss` on `ckd`, a buffered copy of ring node r1, four ring stages after the counter edge. The counter and the compare settle about 0.9 Tr after a counter edge and the next count reaches the compare about 0.7 Tr after it, so a sample 0.4 Tr after the edge sits in the middle of the valid window. The rise of `done` is therefore set by a ring edge and not by the counter.

`done` resets the start flop through a NOR2 with `rst`. `run` falls, the ring stops, the counter and the done flop are cleared, and `done` falls about 440 ps after it rose (typical). The cell is then idle. For code N (1 to 63) the delay is t0 + N*Tr with exactly N counted ring cycles.

| Port | Direction | Use |
|---|---|---|
| `trig` | in | rising edge starts a count |
| `rst` | in | standby: ring stopped, counter cleared, `done` and `overrun` low |
| `c0` ... `c5` | in | count code, `c0` is the LSB, taken while idle |
| `done` | out | rises t0 + N*Tr after `trig`, pulse 150 ps to 1 ns |
| `overrun` | out | set by a trigger that finds the cell busy, cleared by a trigger that finds it idle or by `rst` |
| `vdd`, `vss` | supply | |

Code 0 is not used with the count active. It gives `done` on the first sample edge, about one Tr before code 1.

## Leaf cells

| Cell | Ports | Content |
|---|---|---|
| `nx_ring_inv` | a y vdd vss | ring inverter, n at L = 0.26 um, p at 0.13 um |
| `nx_ring_nand2` | a b y vdd vss | ring NAND2, enable on `a` |
| `nx_ccdc_dff` | clk d rst rstb q qb vdd vss | TSPC D flop with clear, q = not d at the clock edge |
| `nx_ccdc_latch` | d en enb k kb vdd vss | static code latch, transparent while `en` is high |
| `nx_ccdc_xnor` | q qb k kb e vdd vss | pass-gate equality of a count bit and a code bit |

## Results at typical (benches/ccdc.sp, schematic)

| Figure | Value |
|---|---|
| Tr (code 63 run) | 493.0 ps |
| t0 | 1.062 ns |
| d_1, d_4, d_63 | 1.555 ns, 3.034 ns, 32.12 ns |
| done width at code 4 | 445 ps |
| count_err | 0 |
| p_200 (code 4) | 0.45 mW |

The slow and fast corners have not been run yet.

## Open points

- The ring p devices are at minimum length. At 0.26 um the bare ring runs at 740 ps typical and 1.06 ns slow, outside the 350 to 750 ps budget, so only the n devices keep twice the minimum length.
- The toggle enables of the counter arrive about 380 ps after a counter edge at typical (Tr 493 ps), the tightest path in the cell.
- Power at 200 MHz is about 0.45 mW against the 0.25 mW budget. The clock buffer of the seven TSPC flops and the two kit flops are the first places to look.
- The bench takes about 110 CPU seconds at typical, above the 60 s aimed for. The 20 ps maximum step is what sets the run time, and it already makes Tr about 1% long against a 3 ps step.
