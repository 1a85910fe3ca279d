# clk_div counted twice through adc_bridge

In the first d_cosim check the fine code moved two steps per `clk_div` period, and the step doubling ran at twice its rate.

The `adc_bridge` had `in_low=0.5` and `in_high=0.7`. Between the two the digital node is unknown, so a rising clock went 0, x, 1. Verilog treats both 0 to x and x to 1 as a posedge, so the controller saw two edges in one ramp.

We now set `in_low` equal to `in_high` (0.6 V) on every bridge into the RTL. The same hazard applies to `rst_n`, where 1 to x is a negedge.
