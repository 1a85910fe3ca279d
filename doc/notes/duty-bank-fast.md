# Duty bench at fast: the bank keeps count 0 for the 50 MHz part

With the duty bench on an instance of the core, the fast corner gives no `duty_50_pct`
(`signoff sim signoff/narix.toml duty --corner fast --samples 0`, commit 5916bef, schematic with the extracted fine
line). The strobe of edge 8 came at 41.10 ns as planned, but as the first cell of the 50 MHz part started the bank
held count 0, invert 0 in place of count 12, invert 1. `q1` fell, and `q2`, `q3` and `qinv` never rose. The output
still ran at the 20 ns period (19.9996 ns, and 19.9989 ns before it), so only the bench's check of the bank outputs
kept a duty of count 0 out of the row. The 200 MHz part, whose count 2 the bank had held since start-up, gave
50.13%. Typical and slow take the step.

## Cause

It is the failure of doc/notes/code-bank-strobe-edge.md. div4 drives `clk_div_b` through an nx_inv_4 into the eight
bank flops, the overrun window and 14.4 fF of wire. At fast that edge is slow enough for the keeper of nx_tspc_dffk
to win against a rising bit. The bench with stand-in loads took its strobe from a source through an nx_inv_4 with
no wire, so it never met this.

## Fix

div4's last stage (`xbuf4`) becomes an nx_inv_8, which belongs in spice/div4.sp and is not yet made there. A copy of
this tree with that one line changed (the same command at fast) gives 49.99% at 50 MHz with count 12, invert 1
in the bank, and 50.13% at 200 MHz as before.
