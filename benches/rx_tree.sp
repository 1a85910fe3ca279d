* The tree_wire element comes in with spice/tree_replica.sp, which every deck with a tree includes.

* LANE
.subckt rx_tree_lane in vdd vss
xbuf clock in vdd vss sg13g2_buf_4
cw_lane clock vss 20f
* the flop's clock pin is its input inverter, so an sg13g2_inv_1 stands in for it
xpin0 pin0 clock vdd vss sg13g2_inv_1
xpin1 pin1 clock vdd vss sg13g2_inv_1
xpin2 pin2 clock vdd vss sg13g2_inv_1
xpin3 pin3 clock vdd vss sg13g2_inv_1
xpin4 pin4 clock vdd vss sg13g2_inv_1
xpin5 pin5 clock vdd vss sg13g2_inv_1
xpin6 pin6 clock vdd vss sg13g2_inv_1
xpin7 pin7 clock vdd vss sg13g2_inv_1
.ends

.subckt rx_tree_lane_flops in clock vdd vss
xbuf clock in vdd vss sg13g2_buf_4
cw_lane clock vss 20f
xflop0 q0 qb0 clock vss vdd vdd vss sg13g2_dfrbp_1
xflop1 q1 qb1 clock vss vdd vdd vss sg13g2_dfrbp_1
xflop2 q2 qb2 clock vss vdd vdd vss sg13g2_dfrbp_1
xflop3 q3 qb3 clock vss vdd vdd vss sg13g2_dfrbp_1
xflop4 q4 qb4 clock vss vdd vdd vss sg13g2_dfrbp_1
xflop5 q5 qb5 clock vss vdd vdd vss sg13g2_dfrbp_1
xflop6 q6 qb6 clock vss vdd vdd vss sg13g2_dfrbp_1
xflop7 q7 qb7 clock vss vdd vdd vss sg13g2_dfrbp_1
.ends

* BRANCH
.subckt rx_tree_branch in leaf vdd vss
xbuf near in vdd vss sg13g2_buf_8
xwire near far vss tree_wire resistor_length=18u capacitance=20f     $ 2368 ohm
xlane0 far leaf vdd vss rx_tree_lane_flops
xlane1 far vdd vss rx_tree_lane
.ends

.subckt rx_tree_branch_pins in vdd vss
xbuf near in vdd vss sg13g2_buf_8
xwire near far vss tree_wire resistor_length=18u capacitance=20f
xlane0 far vdd vss rx_tree_lane
xlane1 far vdd vss rx_tree_lane
.ends

* TRUNK
.subckt rx_tree_trunk_leaf in leaf vdd vss
xbuf near in vdd vss sg13g2_buf_8
xwire near far vss tree_wire resistor_length=28u capacitance=40f     $ 3664 ohm
xbranch0 far leaf vdd vss rx_tree_branch
xbranch1 far vdd vss rx_tree_branch_pins
.ends

.subckt rx_tree_trunk in vdd vss
xbuf near in vdd vss sg13g2_buf_8
xwire near far vss tree_wire resistor_length=28u capacitance=40f
xbranch0 far vdd vss rx_tree_branch_pins
xbranch1 far vdd vss rx_tree_branch_pins
.ends

* ROOT
* Only lane 0 of trunk 0 carries real flops. The other lanes load their buffers the same way at the clock pin.
.subckt rx_tree in leaf vdd vss
cw_root in vss 50f
xtrunk0 in leaf vdd vss rx_tree_trunk_leaf
xtrunk1 in vdd vss rx_tree_trunk
xtrunk2 in vdd vss rx_tree_trunk
xtrunk3 in vdd vss rx_tree_trunk
.ends
