.subckt bbpd clk d late vdd vss
xsample d clk sample clkn vdd vss nx_pd_sample   $ dummy gates on d balance the clock load
xretime sample clkn late vdd vss nx_tspc_dffk   $ static flop, late holds at any clock rate
.ends

* The detector's input buffers come with it, because every deck with the detector needs them.
.include spice/pd_buffer.sp
