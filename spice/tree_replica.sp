.subckt tree_replica in out vdd vss
* TRUNK
x1 near1 in vdd vss sg13g2_buf_8
xc1a near1 vss cap_cmim w=3.599u l=3.599u     $ 20 fF, half the trunk wire
xr1 near1 far1 vss rppd w=2.0u l=28.0u     $ 3664 ohm, 2 um wide to keep its mismatch low
xc1b far1 vss cap_cmim w=3.599u l=3.599u
x2 near2 far1 vdd vss sg13g2_buf_8
x2s side2 far1 vdd vss sg13g2_buf_8     $ input of the sibling branch

* BRANCH
xc2a near2 vss cap_cmim w=2.529u l=2.529u     $ 10 fF, half the branch wire
xr2 near2 far2 vss rppd w=2.0u l=18.0u     $ 2368 ohm
xc2b far2 vss cap_cmim w=2.529u l=2.529u
x3 out far2 vdd vss sg13g2_buf_4
x3s side3 far2 vdd vss sg13g2_buf_4     $ input of the sibling lane

* LEAF
* The lane wire is cut by the 4 fF of the bbpd data input, which also sits on out.
xc3 out vss cap_cmim w=3.213u l=3.213u     $ 16 fF
* The eight flop clock pins are their clock input inverters, as in the tree's lanes. A flop
* costs thirteen times the devices in every loop run for the same input load.
xpin0 pin0 out vdd vss sg13g2_inv_1
xpin1 pin1 out vdd vss sg13g2_inv_1
xpin2 pin2 out vdd vss sg13g2_inv_1
xpin3 pin3 out vdd vss sg13g2_inv_1
xpin4 pin4 out vdd vss sg13g2_inv_1
xpin5 pin5 out vdd vss sg13g2_inv_1
xpin6 pin6 out vdd vss sg13g2_inv_1
xpin7 pin7 out vdd vss sg13g2_inv_1
.ends
