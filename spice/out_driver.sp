.subckt out_driver in out vdd vss
x1 in mid vdd vss nx_inv_2
x2 mid out vdd vss nx_inv_8            $ clk_out carries about 90 fF
.ends
