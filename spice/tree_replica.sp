.include spice/tree_wire.sp
.subckt tree_replica in out vdd vss
* TRUNK
x1 near1 in vdd vss sg13g2_buf_8
xw1 near1 far1 vss tree_wire resistor_length=28u capacitance=40f     $ 3664 ohm, as the tree's trunk
x2 near2 far1 vdd vss sg13g2_buf_8
x2s side2 far1 vdd vss sg13g2_buf_8     $ input of the sibling branch

* BRANCH
xw2 near2 far2 vss tree_wire resistor_length=18u capacitance=20f     $ 2368 ohm
x3 out far2 vdd vss sg13g2_buf_4
x3s side3 far2 vdd vss sg13g2_buf_4     $ input of the sibling lane

* LEAF
* The lane wire is cut by the load of the bbpd data input, which also sits on out.
cw_lane out vss 12f
xpin0 pin0 out vdd vss sg13g2_inv_1     $ flop clock pins, as in the tree's lanes
xpin1 pin1 out vdd vss sg13g2_inv_1
xpin2 pin2 out vdd vss sg13g2_inv_1
xpin3 pin3 out vdd vss sg13g2_inv_1
xpin4 pin4 out vdd vss sg13g2_inv_1
xpin5 pin5 out vdd vss sg13g2_inv_1
xpin6 pin6 out vdd vss sg13g2_inv_1
xpin7 pin7 out vdd vss sg13g2_inv_1
.ends
