# Fine line rise and fall skew

## Varactor curve

The first unit was a single sg13_lv_pmos varactor (gate on the line node, source and drain on the select). Its capacitance is large only below vdd - |vtp|, so a rising and a falling node see different charge. At typical, code 31 gave 33 ps between the rise and the fall delay.

We now pair it with an sg13_lv_nmos varactor on the complement of the select, made by a small inverter in the same unit (nx_fine_unit). The pair has one capacitance curve, nearly symmetric about vdd/2, and the nominal skew fell to 3 ps.

## Mismatch

The first chain had four stages, with the two loaded nodes (line_a, line_b) one inverter apart. At the slow corner, `--samples 2` gave 72 ps and 55 ps of skew at code 31, against 7 ps without mismatch. The stage between the loaded nodes drives a heavy load from a slow input, so it runs at low overdrive, and a threshold offset of a few tens of mV moves its pull-up and pull-down currents apart by 15% or more.

The fix has two parts:
- each loaded node is driven from a sharp edge, with a lightly loaded inverter after it, and line_a and line_b still move in opposite directions so the corner skew cancels (six stages);
- the four stages at the loaded nodes use nx_fine_inv (inv_1 drive, four times the gate area).

With the unit at 0.58 um width, the two slow samples gave 8 ps and 16 ps. The second sample is still above the 10 ps target, so mismatch skew remains open. Larger gate area in nx_fine_inv is the next step.
