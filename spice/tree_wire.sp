* A metal route of the receiver tree, three pi sections of its stated length
* Resistance and capacitance per um are those of the layer RC table of the OpenROAD flow's SG13G2 platform:
* Metal3 1.54 ohm and 0.183 fF per um, Metal4 0.63 ohm and 0.166 fF per um (minimum width). metal_c scales the
* capacitance of every route of tree and replica together; it is 1 except at the crossing that moves it.
.param metal_c = 1
.subckt tree_wire near far vss length=100u r_per_um=1.54 c_per_um=0.183f
.param r_section = {r_per_um * length / 3e-6}
.param c_section = {metal_c * c_per_um * length / 3e-6}
cw_0 near vss {c_section / 2}
rw_1 near m1 {r_section}
cw_1 m1 vss {c_section}
rw_2 m1 m2 {r_section}
cw_2 m2 vss {c_section}
rw_3 m2 far {r_section}
cw_3 far vss {c_section / 2}
.ends
