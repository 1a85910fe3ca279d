* First level of the receiver tree as the loop's load on clk_out
* The loop needs only what clk_out sees: four trunk buffers and 50 fF of wire. Each trunk buffer drives
* its wire and the inputs of its two branch buffers, lumped here as 20 fF, because the full tree of
* benches/rx_tree.sp would double the loop's device count.
.subckt rx_tree_root_trunk in vdd vss
xbuf near in vdd vss sg13g2_buf_8
cw_near near vss 20f
xwire near far vss rppd w=2.0u l=28.0u
cw_far far vss 20f
cw_branch far vss 20f
.ends

.subckt rx_tree_root in vdd vss
cw_root in vss 50f
xtrunk0 in vdd vss rx_tree_root_trunk
xtrunk1 in vdd vss rx_tree_root_trunk
xtrunk2 in vdd vss rx_tree_root_trunk
xtrunk3 in vdd vss rx_tree_root_trunk
.ends
