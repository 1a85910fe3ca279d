# Fine line rise and fall skew

## Varactor curve

The first unit was a single sg13_lv_pmos varactor (gate on the line node, source and drain on the select). Its capacitance is large only below vdd - |vtp|, so a rising and a falling node see different charge. At typical, code 31 gave 33 ps between the rise and the fall delay.

We now pair it with an sg13_lv_nmos varactor on the complement of the select, made by a small inverter in the same unit (nx_fine_unit). The pair has one capacitance curve, nearly symmetric about vdd/2, and the nominal skew fell to 3 ps. In the blocks bench of the `.ci/run` of 5a056c2 the largest skew over the codes of the extracted line is 2.8 ps at typical, 2.0 ps at slow and 1.3 ps at fast.

## Mismatch

The first chain had four stages, with the two loaded nodes (line_a, line_b) one inverter apart. At the slow corner, `--samples 2` gave 72 ps and 55 ps of skew at code 31, against 7 ps without mismatch. The stage between the loaded nodes drives a heavy load from a slow input, so it runs at low overdrive, and a threshold offset of a few tens of mV moves its pull-up and pull-down currents apart by 15% or more.

The fix has two parts:
- each loaded node is driven from a sharp edge, with a lightly loaded inverter after it, and line_a and line_b still move in opposite directions so the corner skew cancels (six stages);
- the four stages at the loaded nodes use nx_fine_inv (inv_1 drive, four times the gate area).

With the unit at 0.58 um width, the two slow samples gave 8 ps and 16 ps. The second sample was still above the 10 ps target. The unit is now 0.62 um wide, and the line's own skew has not been simulated with mismatch since. The `clk_out` duty at 200 MHz, which includes that skew, is 49.7 to 51.1% over the ten mismatch samples at typical in the `.ci/run` of 5a056c2 (schematic, extracted fine line), but no sample was run at slow. Larger gate area in nx_fine_inv is the next step if the skew has to come down.
