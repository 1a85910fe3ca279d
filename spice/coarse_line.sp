.subckt coarse_line in s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 out vdd vss
* Code c sets s0..s(c-1). The edge runs forward through the selected cells,
* turns in cell c and comes back on the return path, two nand delays a step,
* so every step holds one rising and one falling output and the skews cancel.
*
* One select moves per tracking step, and only the turning cell sees it. The
* deselect node falls late, so when the old turning cell starts to pass, its
* return input drops before its turn node rises, and an idle line moves
* without a glitch. An edge that meets the move inside the moving cell leaves
* with the old delay, the new delay or one up to 15 ps outside them. A typical
* run of a 16 to 17 move in both directions at seven times across the period
* gave no extra output crossing. s31 stays low for every code.

* CELLS
xcell0 in s0 return1 forward1 out vdd vss nx_coarse_cell
xcell1 forward1 s1 return2 forward2 return1 vdd vss nx_coarse_cell
xcell2 forward2 s2 return3 forward3 return2 vdd vss nx_coarse_cell
xcell3 forward3 s3 return4 forward4 return3 vdd vss nx_coarse_cell
xcell4 forward4 s4 return5 forward5 return4 vdd vss nx_coarse_cell
xcell5 forward5 s5 return6 forward6 return5 vdd vss nx_coarse_cell
xcell6 forward6 s6 return7 forward7 return6 vdd vss nx_coarse_cell
xcell7 forward7 s7 return8 forward8 return7 vdd vss nx_coarse_cell
xcell8 forward8 s8 return9 forward9 return8 vdd vss nx_coarse_cell
xcell9 forward9 s9 return10 forward10 return9 vdd vss nx_coarse_cell
xcell10 forward10 s10 return11 forward11 return10 vdd vss nx_coarse_cell
xcell11 forward11 s11 return12 forward12 return11 vdd vss nx_coarse_cell
xcell12 forward12 s12 return13 forward13 return12 vdd vss nx_coarse_cell
xcell13 forward13 s13 return14 forward14 return13 vdd vss nx_coarse_cell
xcell14 forward14 s14 return15 forward15 return14 vdd vss nx_coarse_cell
xcell15 forward15 s15 return16 forward16 return15 vdd vss nx_coarse_cell
xcell16 forward16 s16 return17 forward17 return16 vdd vss nx_coarse_cell
xcell17 forward17 s17 return18 forward18 return17 vdd vss nx_coarse_cell
xcell18 forward18 s18 return19 forward19 return18 vdd vss nx_coarse_cell
xcell19 forward19 s19 return20 forward20 return19 vdd vss nx_coarse_cell
xcell20 forward20 s20 return21 forward21 return20 vdd vss nx_coarse_cell
xcell21 forward21 s21 return22 forward22 return21 vdd vss nx_coarse_cell
xcell22 forward22 s22 return23 forward23 return22 vdd vss nx_coarse_cell
xcell23 forward23 s23 return24 forward24 return23 vdd vss nx_coarse_cell
xcell24 forward24 s24 return25 forward25 return24 vdd vss nx_coarse_cell
xcell25 forward25 s25 return26 forward26 return25 vdd vss nx_coarse_cell
xcell26 forward26 s26 return27 forward27 return26 vdd vss nx_coarse_cell
xcell27 forward27 s27 return28 forward28 return27 vdd vss nx_coarse_cell
xcell28 forward28 s28 return29 forward29 return28 vdd vss nx_coarse_cell
xcell29 forward29 s29 return30 forward30 return29 vdd vss nx_coarse_cell
xcell30 forward30 s30 return31 forward31 return30 vdd vss nx_coarse_cell
xcell31 forward31 s31 vdd forward32 return31 vdd vss nx_coarse_cell ; return input tied high, the line ends here

* WIRE ESTIMATES
cw_forward1 forward1 vss 3f
cw_return1 return1 vss 3f
cw_forward2 forward2 vss 3f
cw_return2 return2 vss 3f
cw_forward3 forward3 vss 3f
cw_return3 return3 vss 3f
cw_forward4 forward4 vss 3f
cw_return4 return4 vss 3f
cw_forward5 forward5 vss 3f
cw_return5 return5 vss 3f
cw_forward6 forward6 vss 3f
cw_return6 return6 vss 3f
cw_forward7 forward7 vss 3f
cw_return7 return7 vss 3f
cw_forward8 forward8 vss 3f
cw_return8 return8 vss 3f
cw_forward9 forward9 vss 3f
cw_return9 return9 vss 3f
cw_forward10 forward10 vss 3f
cw_return10 return10 vss 3f
cw_forward11 forward11 vss 3f
cw_return11 return11 vss 3f
cw_forward12 forward12 vss 3f
cw_return12 return12 vss 3f
cw_forward13 forward13 vss 3f
cw_return13 return13 vss 3f
cw_forward14 forward14 vss 3f
cw_return14 return14 vss 3f
cw_forward15 forward15 vss 3f
cw_return15 return15 vss 3f
cw_forward16 forward16 vss 3f
cw_return16 return16 vss 3f
cw_forward17 forward17 vss 3f
cw_return17 return17 vss 3f
cw_forward18 forward18 vss 3f
cw_return18 return18 vss 3f
cw_forward19 forward19 vss 3f
cw_return19 return19 vss 3f
cw_forward20 forward20 vss 3f
cw_return20 return20 vss 3f
cw_forward21 forward21 vss 3f
cw_return21 return21 vss 3f
cw_forward22 forward22 vss 3f
cw_return22 return22 vss 3f
cw_forward23 forward23 vss 3f
cw_return23 return23 vss 3f
cw_forward24 forward24 vss 3f
cw_return24 return24 vss 3f
cw_forward25 forward25 vss 3f
cw_return25 return25 vss 3f
cw_forward26 forward26 vss 3f
cw_return26 return26 vss 3f
cw_forward27 forward27 vss 3f
cw_return27 return27 vss 3f
cw_forward28 forward28 vss 3f
cw_return28 return28 vss 3f
cw_forward29 forward29 vss 3f
cw_return29 return29 vss 3f
cw_forward30 forward30 vss 3f
cw_return30 return30 vss 3f
cw_forward31 forward31 vss 3f
cw_return31 return31 vss 3f
cw_out out vss 5f
.ends
