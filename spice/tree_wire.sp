.subckt tree_wire near far vss resistor_length=28u capacitance=40f
* The wire's capacitance is a fixed estimate, so the tree and its replica move only with the
* resistor and the buffers over the corners.
xr near far vss rppd w=2.0u l={resistor_length}     $ 2 um wide to keep its mismatch low
cw_near near vss {capacitance / 2}
cw_far far vss {capacitance / 2}
.ends
