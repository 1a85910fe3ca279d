* The receiver tree of doc/floorplan.md as the core's load on clk_out, in two forms. Every route is a metal wire of
* its stated length and layer (spice/tree_wire.sp, which every deck with a tree includes).

* ROOT ONLY
* A core bench needs only what clk_out sees: four legs of 75 um of Metal4 to the trunk buffers. Each trunk buffer
* drives its 200 um of Metal4 and the inputs of its two branch buffers; the rest of the tree lies behind those
* buffers and does not load clk_out.
.subckt rx_tree_root_trunk in vdd vss
xleg in root vss tree_wire length=75u r_per_um=0.63 c_per_um=0.166f
xbuf near root vdd vss sg13g2_buf_8
xwire near far vss tree_wire length=200u r_per_um=0.63 c_per_um=0.166f
xbranch0 side0 far vdd vss sg13g2_buf_8
xbranch1 side1 far vdd vss sg13g2_buf_8
.ends

.subckt rx_tree_root in vdd vss
xtrunk0 in vdd vss rx_tree_root_trunk
xtrunk1 in vdd vss rx_tree_root_trunk
xtrunk2 in vdd vss rx_tree_root_trunk
xtrunk3 in vdd vss rx_tree_root_trunk
.ends

* ROOT TO LEAF
* The loop bench follows trunk 0 down to one lane, where the lanes sample. The sibling branch and lane are
* their buffers' inputs, and the lane is the tree's: its 100 um of Metal3 and eight flop clock pins.
.subckt rx_tree_path in leaf vdd vss
xleg in root vss tree_wire length=75u r_per_um=0.63 c_per_um=0.166f
xtrunk near1 root vdd vss sg13g2_buf_8
xwire1 near1 far1 vss tree_wire length=200u r_per_um=0.63 c_per_um=0.166f
xbranch near2 far1 vdd vss sg13g2_buf_8
xbranch_side side2 far1 vdd vss sg13g2_buf_8
xwire2 near2 far2 vss tree_wire length=100u r_per_um=1.54 c_per_um=0.183f
xlane near3 far2 vdd vss sg13g2_buf_4
xlane_side side3 far2 vdd vss sg13g2_buf_4
xwire3 near3 leaf vss tree_wire length=100u r_per_um=1.54 c_per_um=0.183f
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
xpath in leaf vdd vss rx_tree_path
xtrunk1 in vdd vss rx_tree_root_trunk
xtrunk2 in vdd vss rx_tree_root_trunk
xtrunk3 in vdd vss rx_tree_root_trunk
.ends
