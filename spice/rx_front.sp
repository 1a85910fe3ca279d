.subckt rx_front pad out vdd vss
xrin pad in vss rppd w=2u l=1.27u      $ 200 ohm series input resistor
x1 in mid vdd vss nx_inv_1             $ small first stage keeps the pad load low
x2 mid out vdd vss nx_inv_2
.ends
