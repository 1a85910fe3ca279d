# Park state and cal_fail lost with clk_div stopped

The first register testbench read STATUS as TRACK with `asleep` set after a standby, and read `cal_fail` as 0 after a search had failed and parked the core.

Both reached `pclk` through the snapshot handshake, which is clocked on `clk_div`. The park flop clears `run` one edge after the state changes, and the core's divider stops at once, so the snapshot that carries PARK or the failure event is never sent.

STATUS now reads PARK whenever the synchronised `asleep` is set, and `cal_fail` crosses as a level from the sequencer's failed flag on a two-flop synchroniser, with its sticky bit set on the rising edge on `pclk`.
