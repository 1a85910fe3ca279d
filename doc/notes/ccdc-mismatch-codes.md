# CCDC misses codes 31 and 63 in a mismatch sample

Open. In the first mismatch sample at typical (seed 1 of the loop bench), the `ccdc` bench gave no done pulse for
codes 31 and 63, while codes 1 to 16 and 32 counted right. Both codes need the toggle enables of the upper counter
bits, whose path reaches the flops about 380 ps into a 493 ps ring cycle at nominal, so a slow sample loses the
match. The loop locks at count 2 at 200 MHz and never uses these codes there, but the count search and 50 MHz do.

The fix is to give the upper bits more time: a carry look-ahead from the lower bits taken one ring edge earlier, or
a match on the registered count one cycle late with the code less one. Until then the mismatch samples of the loop
bench fail at the CCDC table, and the rows that run them stay on the pending list.
