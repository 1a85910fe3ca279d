.include spice/tree_wire.sp
.subckt tree_replica in out vdd vss
* ROOT LEG AND TRUNK
xleg in root vss tree_wire length=75u r_per_um=0.63 c_per_um=0.166f
x1 near1 root vdd vss sg13g2_buf_8
xw1 near1 far1 vss tree_wire length=200u r_per_um=0.63 c_per_um=0.166f
x2 near2 far1 vdd vss sg13g2_buf_8
x2s side2 far1 vdd vss sg13g2_buf_8     $ input of the sibling branch

* BRANCH
xw2 near2 far2 vss tree_wire length=100u r_per_um=1.54 c_per_um=0.183f
x3s side3 far2 vdd vss sg13g2_buf_4     $ input of the sibling lane

* The lane buffer is a buf_16 where the tree has a buf_4, so that fb rises as fast as fe (30 against 32 ps,
* 20 to 80%, typical) and the detector's two halves see the same edge. The delay that the stronger stage
* removes is put back as kit gate inputs on its own input, never as cap_cmim, so that it follows the tree
* over the corners.
x3 near3 far2 vdd vss sg13g2_buf_16
xrestore0 restore0 far2 vdd vss sg13g2_inv_1
xrestore1 restore1 far2 vdd vss sg13g2_inv_1
xrestore2 restore2 far2 vdd vss sg13g2_inv_1
xrestore3 restore3 far2 vdd vss sg13g2_inv_1
xrestore4 restore4 far2 vdd vss sg13g2_inv_1
xrestore5 restore5 far2 vdd vss sg13g2_inv_1
xrestore6 restore6 far2 vdd vss sg13g2_inv_1
xrestore7 restore7 far2 vdd vss sg13g2_inv_1
xrestore8 restore8 far2 vdd vss sg13g2_inv_1
xrestore9 restore9 far2 vdd vss sg13g2_inv_1
xrestore10 restore10 far2 vdd vss sg13g2_inv_1

* LANE
* The lane's own route with six flop clock pins, because the detector buffer's input and its wire on fb
* weigh about as much as the other two.
xw3 near3 out vss tree_wire length=100u r_per_um=1.54 c_per_um=0.183f
xpin0 pin0 out vdd vss sg13g2_inv_1
xpin1 pin1 out vdd vss sg13g2_inv_1
xpin2 pin2 out vdd vss sg13g2_inv_1
xpin3 pin3 out vdd vss sg13g2_inv_1
xpin4 pin4 out vdd vss sg13g2_inv_1
xpin5 pin5 out vdd vss sg13g2_inv_1
.ends
