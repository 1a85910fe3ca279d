# ccdc: upper bits late on the half-rate clock

The first version of the rebuilt counter clocked bits 1 to 5 from the complement of v0 through a pass-gate mux and two inverters, and combined v1 to v5 through a NAND3 and a NOR2 into the match. At typical, code 2 gave no done. The upper clock rose 340 ps after the counter edge, v1 followed 250 ps later, and the combined upper term was ready 830 ps after the edge, which was after the done flop's sample on the next edge.

The upper clock is now `ck` gated by a latch that holds v0 while `ck` is high, so it rises about 110 ps after `ck`. v1 has its own lightly loaded mux, and v2 to v5 are combined ahead, so v1 passes a single NOR2 before the last gate. The upper term is now ready before v0 by 358 ps at slow, 231 ps at typical and 159 ps at fast (code 2).
