# CCDC misses codes 31 and 63 in a mismatch sample

Open. In mismatch samples 1 and 2 of the loop bench at typical (of five), the `ccdc` bench gave no done pulse for
codes 31 and 63, while codes 1 to 16 and 32 counted right. Samples 3 to 5 passed. Both codes need the toggle enables of the upper counter
bits, whose path reaches the flops about 380 ps into a 493 ps ring cycle at nominal, so a slow sample loses the
match. The loop locks at count 2 at 200 MHz and never uses these codes there, but the count search and 50 MHz do.

The fix is to give the upper bits more time: a carry look-ahead from the lower bits taken one ring edge earlier, or
a match on the registered count one cycle late with the code less one. Until then those mismatch samples of the loop
bench fail at the CCDC table, and the row that runs them stays on the pending list.
