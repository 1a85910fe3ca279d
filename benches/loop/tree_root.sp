* The tree_wire element comes in with spice/tree_replica.sp, which every deck with a tree includes.

* Receiver tree as the core's load on clk_out
* A core bench needs only what clk_out sees: four trunk buffers and 50 fF of wire. Each trunk buffer drives
* its wire and the inputs of its two branch buffers, lumped here as 20 fF, because the whole tree of
* benches/rx_tree.sp would double the loop's device count.
.subckt rx_tree_root_trunk in vdd vss
xbuf near in vdd vss sg13g2_buf_8
xwire near far vss tree_wire resistor_length=28u capacitance=40f
cw_branch far vss 20f
.ends

.subckt rx_tree_root in vdd vss
cw_root in vss 50f
xtrunk0 in vdd vss rx_tree_root_trunk
xtrunk1 in vdd vss rx_tree_root_trunk
xtrunk2 in vdd vss rx_tree_root_trunk
xtrunk3 in vdd vss rx_tree_root_trunk
.ends

* ROOT TO LEAF
* The loop bench follows trunk 0 down to one lane, where the lanes sample. The sibling branch and lane are
* their buffers' inputs, as in the replica, and the lane is the tree's: its wire and eight flop clock pins.
.subckt rx_tree_path in leaf vdd vss
xtrunk near1 in vdd vss sg13g2_buf_8
xwire1 near1 far1 vss tree_wire resistor_length=28u capacitance=40f
xbranch near2 far1 vdd vss sg13g2_buf_8
xbranch_side side2 far1 vdd vss sg13g2_buf_8
xwire2 near2 far2 vss tree_wire resistor_length=18u capacitance=20f
xlane leaf far2 vdd vss sg13g2_buf_4
xlane_side side3 far2 vdd vss sg13g2_buf_4
cw_lane leaf vss 20f
xpin0 pin0 leaf vdd vss sg13g2_inv_1
xpin1 pin1 leaf vdd vss sg13g2_inv_1
xpin2 pin2 leaf vdd vss sg13g2_inv_1
xpin3 pin3 leaf vdd vss sg13g2_inv_1
xpin4 pin4 leaf vdd vss sg13g2_inv_1
xpin5 pin5 leaf vdd vss sg13g2_inv_1
xpin6 pin6 leaf vdd vss sg13g2_inv_1
xpin7 pin7 leaf vdd vss sg13g2_inv_1
.ends

.subckt rx_tree_leaf in leaf vdd vss
cw_root in vss 50f
xpath in leaf vdd vss rx_tree_path
xtrunk1 in vdd vss rx_tree_root_trunk
xtrunk2 in vdd vss rx_tree_root_trunk
xtrunk3 in vdd vss rx_tree_root_trunk
.ends
