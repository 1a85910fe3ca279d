* The receiver tree of doc/floorplan.md: 16 lanes under three levels of kit clock buffers, each route a metal
* wire of its stated length and layer (spice/tree_wire.sp, which every deck with a tree includes).

* LANE
* A lane buffer drives 100 um of Metal3 to its eight sampling flops. The flop's clock pin is its input
* inverter, so an sg13g2_inv_1 (2.87 fF against the flop's 2.80 fF in the kit's typical Liberty) stands in
* for it where no flop is needed.
.subckt rx_tree_lane in vdd vss
xbuf near in vdd vss sg13g2_buf_4
xwire near clock vss tree_wire length=100u r_per_um=1.54 c_per_um=0.183f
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
xbuf near in vdd vss sg13g2_buf_4
xwire near clock vss tree_wire length=100u r_per_um=1.54 c_per_um=0.183f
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
* A branch buffer drives 100 um of Metal3 to its two lane buffers.
.subckt rx_tree_branch in leaf vdd vss
xbuf near in vdd vss sg13g2_buf_8
xwire near far vss tree_wire length=100u r_per_um=1.54 c_per_um=0.183f
xlane0 far leaf vdd vss rx_tree_lane_flops
xlane1 far vdd vss rx_tree_lane
.ends

.subckt rx_tree_branch_pins in vdd vss
xbuf near in vdd vss sg13g2_buf_8
xwire near far vss tree_wire length=100u r_per_um=1.54 c_per_um=0.183f
xlane0 far vdd vss rx_tree_lane
xlane1 far vdd vss rx_tree_lane
.ends

* TRUNK
* A trunk buffer drives 200 um of Metal4 to its two branch buffers.
.subckt rx_tree_trunk_leaf in leaf vdd vss
xbuf near in vdd vss sg13g2_buf_8
xwire near far vss tree_wire length=200u r_per_um=0.63 c_per_um=0.166f
xbranch0 far leaf vdd vss rx_tree_branch
xbranch1 far vdd vss rx_tree_branch_pins
.ends

.subckt rx_tree_trunk in vdd vss
xbuf near in vdd vss sg13g2_buf_8
xwire near far vss tree_wire length=200u r_per_um=0.63 c_per_um=0.166f
xbranch0 far vdd vss rx_tree_branch_pins
xbranch1 far vdd vss rx_tree_branch_pins
.ends

* ROOT
* clk_out reaches each trunk buffer over 75 um of Metal4. Only lane 0 of branch 0 of trunk 0 carries real
* flops; every other lane loads its buffer with the stand-in pins.
.subckt rx_tree in leaf vdd vss
xleg0 in root0 vss tree_wire length=75u r_per_um=0.63 c_per_um=0.166f
xleg1 in root1 vss tree_wire length=75u r_per_um=0.63 c_per_um=0.166f
xleg2 in root2 vss tree_wire length=75u r_per_um=0.63 c_per_um=0.166f
xleg3 in root3 vss tree_wire length=75u r_per_um=0.63 c_per_um=0.166f
xtrunk0 root0 leaf vdd vss rx_tree_trunk_leaf
xtrunk1 root1 vdd vss rx_tree_trunk
xtrunk2 root2 vdd vss rx_tree_trunk
xtrunk3 root3 vdd vss rx_tree_trunk
.ends
