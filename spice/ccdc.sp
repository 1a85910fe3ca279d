* Code 0 is not meant to be used with the count active. It gives done on the first sample edge,
* before the first counter edge, and the cell then clears as for any code.
.subckt ccdc trig rst c0 c1 c2 c3 c4 c5 done overrun vdd vss

* START AND OVERRUN
xtie one vdd vss sg13g2_tiehi
xclear clear_b done rst vdd vss sg13g2_nor2_1
xstart run trig one clear_b vdd vss sg13g2_dfrbpq_1
xrstn rst_b rst vdd vss sg13g2_inv_1
xbusy busy run done vdd vss sg13g2_or2_1
xover overrun trig busy rst_b vdd vss sg13g2_dfrbpq_1

* RING
xgate run r4 r0 vdd vss nx_ring_nand2
xring1 r0 r1 vdd vss nx_ring_inv
xring2 r1 r2 vdd vss nx_ring_inv
xring3 r2 r3 vdd vss nx_ring_inv
xring4 r3 r4 vdd vss nx_ring_inv
cw_r0 r0 vss 1f
cw_r1 r1 vss 1f
cw_r2 r2 vss 1f
cw_r3 r3 vss 1f
cw_r4 r4 vss 1f

* COUNTER CLOCK
* The done flop has its own copy of the counter clock, because the load of bit 0 on ck changes
* with its state and would move done by the parity of the code.
xtap1 r2 tap vdd vss nx_inv_1
xtap2 tap ck vdd vss nx_inv_2
xtap3 tap ckm vdd vss nx_inv_1
cw_ck ck vss 3f
cw_ckm ckm vss 2f

* CODE LATCHES
xidle run idle vdd vss nx_inv_2
xlatch0 c0 idle run k0 kb0 vdd vss nx_ccdc_latch
xlatch1 c1 idle run k1 kb1 vdd vss nx_ccdc_latch
xlatch2 c2 idle run k2 kb2 vdd vss nx_ccdc_latch
xlatch3 c3 idle run k3 kb3 vdd vss nx_ccdc_latch
xlatch4 c4 idle run k4 kb4 vdd vss nx_ccdc_latch
xlatch5 c5 idle run k5 kb5 vdd vss nx_ccdc_latch

* The flops clear to zero and the counter is read through v = (s == k), so it counts in v from the
* complement of the code and reaches all ones after exactly N edges. The last step is always
* 62 to 63, which changes bit 0 alone, so the match has no carry in it at any code.

* BIT 0 AT THE RING RATE
xbit0 ck s0 idle run s0 sb0 vdd vss nx_ccdc_dff
xv0 k0 kb0 s0 sb0 v0 vdd vss nx_ccdc_xnor

* UPPER CLOCK
* Bits 1 to 5 move only on the ring edges where v0 falls, so they take ck through a latch gate
* that holds v0 while ck is high. Their toggle logic then has two ring periods to settle. The gate
* hangs on ck and not on the ring tap, because its load changes with v0 and would move the ring.
xckb ck ckb vdd vss nx_inv_1
xuhold v0 ckb ck vhold vhold_b vdd vss nx_ccdc_latch
xugate ck vhold ugate_b vdd vss nx_nand2_1
xubuf ugate_b uck vdd vss nx_inv_2
cw_uck uck vss 4f

* BITS 1 TO 5
xbit1 uck s1 idle run s1 sb1 vdd vss nx_ccdc_dff
xbit2 uck d2 idle run s2 sb2 vdd vss nx_ccdc_dff
xbit3 uck d3 idle run s3 sb3 vdd vss nx_ccdc_dff
xbit4 uck d4 idle run s4 sb4 vdd vss nx_ccdc_dff
xbit5 uck d5 idle run s5 sb5 vdd vss nx_ccdc_dff
xv1 k1 kb1 s1 sb1 v1 vdd vss nx_ccdc_xnor
xv2 k2 kb2 s2 sb2 v2 vdd vss nx_ccdc_xnor
xv3 k3 kb3 s3 sb3 v3 vdd vss nx_ccdc_xnor
xv4 k4 kb4 s4 sb4 v4 vdd vss nx_ccdc_xnor
xv5 k5 kb5 s5 sb5 v5 vdd vss nx_ccdc_xnor

* TOGGLE ENABLES
xc3 v1 v2 c3_b vdd vss nx_nand2_1
xc4 c4_b v1 v2 v3 vdd vss sg13g2_nand3_1
xc5 c5_b v1 v2 v3 v4 vdd vss sg13g2_nand4_1
xd2 d2 s2 v1 vdd vss sg13g2_xnor2_1
xd3 d3 sb3 c3_b vdd vss sg13g2_xnor2_1
xd4 d4 sb4 c4_b vdd vss sg13g2_xnor2_1
xd5 d5 sb5 c5_b vdd vss sg13g2_xnor2_1

* MATCH
* The step to all ones is always preceded by the carry that sets v1 alone, so v1 to v5 are
* combined ahead and v0 meets them in the last gate. v1 has its own lightly loaded copy.
xv1b k1 kb1 sb1 s1 v1_b vdd vss nx_ccdc_xnor
xhigh high_b v2 v3 v4 v5 vdd vss sg13g2_nand4_1
xrest high_b v1_b rest vdd vss nx_nor2_1
xmatch v0 rest miss vdd vss nx_nand2_1
xdone ckm miss idle run done done_b vdd vss nx_ccdc_dff
.ends ccdc

* CELL PAIR
* Cell A starts on the rising receiver edge and cell B on the falling one. Both take the same code.
.subckt ccdc_pair trig_a trig_b rst c0 c1 c2 c3 c4 c5 done_a done_b overrun_a overrun_b vdd vss
xcella trig_a rst c0 c1 c2 c3 c4 c5 done_a overrun_a vdd vss ccdc
xcellb trig_b rst c0 c1 c2 c3 c4 c5 done_b overrun_b vdd vss ccdc
.ends ccdc_pair
