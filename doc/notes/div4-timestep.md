# div4 and bbpd testbenches: timestep too small at clock breakpoints

The div4 testbench stopped at 50 and 25 MHz with "Timestep too small ... trouble with node vdd#branch", always exactly at a breakpoint of the clock source, and the bbpd bisection stopped the same way at 6 ns under signoff. In every case the maximum step (20 ps, 2 ps) divided the breakpoint time exactly. ngspice then lands a step a rounding error short of the breakpoint and cannot recover.

The testbenches now use maximum steps that divide none of their breakpoints (1.9, 4.9, 9.7 and 19 ps), and all of them run through at the three corners. A new testbench should do the same.
