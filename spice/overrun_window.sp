.subckt overrun_window flag_a flag_b strobe park overrun vdd vss

* EITHER CELL
xany any flag_a flag_b vdd vss sg13g2_or2_1
cw_any any vss 1f

* CLEAR PULSE
* The capture latch is cleared about five inverter delays after the strobe, once the output
* flop has taken it. The clear is blocked while a flag is high, so an overrun that spans
* the strobe is reported in both windows and one that starts during the pulse is kept.
xlate1 strobe strobe_n vdd vss nx_inv_1
xlate2 strobe_n strobe_d vdd vss nx_inv_1   $ hold margin of the output flop
xwidth1 strobe_d width1 vdd vss nx_inv_1
xwidth2 width1 width2 vdd vss nx_inv_1
xwidth3 width2 width3 vdd vss nx_inv_1
xwidth4 width3 width4 vdd vss nx_inv_1
xwidth5 width4 width5 vdd vss nx_inv_1   $ five stages cover the latch's two-gate flip at the slow corner
xpulse strobe_d width5 clear_n vdd vss nx_nand2_1
xclear clear clear_n any vdd vss sg13g2_nor2_1

* CAPTURE LATCH
* Set-dominant NOR latch. park clears it, so a stale flag never reaches the first window after a wake.
xhold seen clear seen_n park vdd vss sg13g2_nor3_1
xset seen_n any seen vdd vss sg13g2_nor2_1
cw_seen seen vss 1f

* OUTPUT REGISTER
xpark_n park park_n vdd vss nx_inv_1
xout overrun strobe seen park_n vdd vss sg13g2_dfrbpq_1
.ends
