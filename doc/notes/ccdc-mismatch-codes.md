# CCDC misses codes 31 and 63 in a mismatch sample

Closed. In mismatch samples 1 and 2 of the `ccdc` bench at typical (of five), the cell gave no done pulse for codes 31
and 63, while codes 1 to 16 and 32 counted right. Samples 3 to 5 passed.

## Cause

The first synchronous counter put its toggle enables through the heavily loaded `qb0`, a NOR gate and an XNOR before
the three series p devices of the TSPC input stage. Bit 3 took its input about 470 ps after a counter edge in a
490 ps ring cycle, even at nominal. Waveforms of sample 1 at code 31 show the count going from 24 to 17 on the edge
after the 23 to 24 carry, because the input node of bit 3 was still rising at that edge. The count then reached 31
eight ring periods late, after the end of the bench's window for that code, so no done was seen. The margin was
near zero at every carry into bit 3 or above, so which codes failed in a sample was a matter of chance.

## Fix

The counter was rebuilt so that no carry is timed within one ring period (doc/notes/ccdc-design.md):

- the flops still clear to zero, but the count is read as v = (s == code), so it starts at the complement of the
  code and reaches all ones after N edges, and the last step before the match is always 62 to 63, bit 0 alone;
- bits 1 to 5 run on a half-rate clock gated from `ck` by a latch on v0, so their toggle logic has two ring periods;
- the match is one NAND2 after v0, and the done flop takes it on the next edge of its own copy of `ck`.

The `ccdc` bench now prints `miscounted_codes` over codes 1 to 8, 15, 16, 31, 32 and 63, held to zero in ten
mismatch samples at typical (`ccdc_count`) and at every corner (`ccdc_count_corners`).
