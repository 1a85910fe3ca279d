* Code 0 is not meant to be used with the count active. It gives done on the first counter
* clock edge, about one ring period before code 1, and the cell then clears as for any code.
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
xtap1 r2 tap vdd vss nx_inv_1
xtap2 tap ck vdd vss nx_inv_4
cw_ck ck vss 5f

* The match is sampled four ring stages after the counter edge, which centres the sample
* between the counter settling (about 0.9 Tr) and the next count reaching the compare.
xtap3 r1 tapd vdd vss nx_inv_1
xtap4 tapd ckd vdd vss nx_inv_2
cw_ckd ckd vss 2f

* COUNTER
xidle run idle vdd vss nx_inv_2
xbit0 ck q0 idle run q0 qb0 vdd vss nx_ccdc_dff
xbit1 ck d1 idle run q1 qb1 vdd vss nx_ccdc_dff
xbit2 ck d2 idle run q2 qb2 vdd vss nx_ccdc_dff
xbit3 ck d3 idle run q3 qb3 vdd vss nx_ccdc_dff
xbit4 ck d4 idle run q4 qb4 vdd vss nx_ccdc_dff
xbit5 ck d5 idle run q5 qb5 vdd vss nx_ccdc_dff

* TOGGLE ENABLES
* Only q0 changes on the edge before a carry into bits 3 to 5, so the upper terms are formed
* from q ahead of time and each enable is one gate from the fast qb0.
xt2 t2 qb0 qb1 vdd vss sg13g2_nor2_1
xt3 t3 qb0 qb1 qb2 vdd vss sg13g2_nor3_1
xp123 p123 q1 q2 q3 vdd vss sg13g2_nand3_1
xt4 t4 qb0 p123 vdd vss sg13g2_nor2_1
xp1234 p1234 q1 q2 q3 q4 vdd vss sg13g2_nand4_1
xt5 t5 qb0 p1234 vdd vss sg13g2_nor2_1
xd1 d1 q1 q0 vdd vss sg13g2_xnor2_1
xd2 d2 q2 t2 vdd vss sg13g2_xnor2_1
xd3 d3 q3 t3 vdd vss sg13g2_xnor2_1
xd4 d4 q4 t4 vdd vss sg13g2_xnor2_1
xd5 d5 q5 t5 vdd vss sg13g2_xnor2_1

* CODE LATCHES
xlatch0 c0 idle run k0 kb0 vdd vss nx_ccdc_latch
xlatch1 c1 idle run k1 kb1 vdd vss nx_ccdc_latch
xlatch2 c2 idle run k2 kb2 vdd vss nx_ccdc_latch
xlatch3 c3 idle run k3 kb3 vdd vss nx_ccdc_latch
xlatch4 c4 idle run k4 kb4 vdd vss nx_ccdc_latch
xlatch5 c5 idle run k5 kb5 vdd vss nx_ccdc_latch

* MATCH
xeq0 q0 qb0 k0 kb0 e0 vdd vss nx_ccdc_xnor
xeq1 q1 qb1 k1 kb1 e1 vdd vss nx_ccdc_xnor
xeq2 q2 qb2 k2 kb2 e2 vdd vss nx_ccdc_xnor
xeq3 q3 qb3 k3 kb3 e3 vdd vss nx_ccdc_xnor
xeq4 q4 qb4 k4 kb4 e4 vdd vss nx_ccdc_xnor
xeq5 q5 qb5 k5 kb5 e5 vdd vss nx_ccdc_xnor
xlow m_low e0 e1 e2 vdd vss sg13g2_nand3_1
xhigh m_high e3 e4 e5 vdd vss sg13g2_nand3_1
xmatch miss m_low m_high vdd vss sg13g2_or2_1
xdone ckd miss idle run done done_b vdd vss nx_ccdc_dff
.ends ccdc

* CELL PAIR
* Cell A starts on the rising receiver edge and cell B on the falling one. Both take the same code.
.subckt ccdc_pair trig_a trig_b rst c0 c1 c2 c3 c4 c5 done_a done_b overrun_a overrun_b vdd vss
xcella trig_a rst c0 c1 c2 c3 c4 c5 done_a overrun_a vdd vss ccdc
xcellb trig_b rst c0 c1 c2 c3 c4 c5 done_b overrun_b vdd vss ccdc
.ends ccdc_pair
