.subckt fine_line in f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 out vdd vss
* Even selects load line_a and odd selects load line_b, so the two rows differ by
* one unit at most. line_a and line_b move in opposite directions, so the n and p
* halves of the chain and of the units share every edge alike and the skew of one
* loaded node cancels against the other at every corner.
*
* Each loaded node is driven from a sharp edge, never straight from the other
* loaded node. A loaded stage with a slow input runs at low overdrive and turns
* threshold mismatch into rise and fall skew, so the stages at the loaded nodes
* also use four times the gate area of inv_1. Keeping both properties takes six
* stages.

* CHAIN
xstage1 in line_a vdd vss nx_fine_inv          $ large gate area, see above
xstage2 line_a restore_a vdd vss nx_fine_inv
xstage3 restore_a drive_b vdd vss nx_inv_1
xstage4 drive_b line_b vdd vss nx_fine_inv     $ same drive as stage1
xstage5 line_b restore_b vdd vss nx_fine_inv
xstage6 restore_b out vdd vss nx_inv_2       $ drives the out_driver input

* VARACTOR UNITS
xunit0 line_a f0 vdd vss nx_fine_unit
xunit1 line_b f1 vdd vss nx_fine_unit
xunit2 line_a f2 vdd vss nx_fine_unit
xunit3 line_b f3 vdd vss nx_fine_unit
xunit4 line_a f4 vdd vss nx_fine_unit
xunit5 line_b f5 vdd vss nx_fine_unit
xunit6 line_a f6 vdd vss nx_fine_unit
xunit7 line_b f7 vdd vss nx_fine_unit
xunit8 line_a f8 vdd vss nx_fine_unit
xunit9 line_b f9 vdd vss nx_fine_unit
xunit10 line_a f10 vdd vss nx_fine_unit
xunit11 line_b f11 vdd vss nx_fine_unit
xunit12 line_a f12 vdd vss nx_fine_unit
xunit13 line_b f13 vdd vss nx_fine_unit
xunit14 line_a f14 vdd vss nx_fine_unit
xunit15 line_b f15 vdd vss nx_fine_unit
xunit16 line_a f16 vdd vss nx_fine_unit
xunit17 line_b f17 vdd vss nx_fine_unit
xunit18 line_a f18 vdd vss nx_fine_unit
xunit19 line_b f19 vdd vss nx_fine_unit
xunit20 line_a f20 vdd vss nx_fine_unit
xunit21 line_b f21 vdd vss nx_fine_unit
xunit22 line_a f22 vdd vss nx_fine_unit
xunit23 line_b f23 vdd vss nx_fine_unit
xunit24 line_a f24 vdd vss nx_fine_unit
xunit25 line_b f25 vdd vss nx_fine_unit
xunit26 line_a f26 vdd vss nx_fine_unit
xunit27 line_b f27 vdd vss nx_fine_unit
xunit28 line_a f28 vdd vss nx_fine_unit
xunit29 line_b f29 vdd vss nx_fine_unit
xunit30 line_a f30 vdd vss nx_fine_unit
.ends
