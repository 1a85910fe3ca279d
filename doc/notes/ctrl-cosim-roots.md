# Extra root module in the d_cosim build

After the controller was split into a `clk_div` core and a register side, the pin-order deck reported `mismatched XSPICE/co-simulator input counts: 5/46` and output counts 74/106, and 7 of its checks failed.

The loop bench compiles the wrapper with every file in `rtl/`. Icarus makes each module that nothing instantiates a root, and the wrapper now instantiates `narix_seq`, so `narix_ctrl` became a second root. d_cosim collects the ports of every root.

Every d_cosim build now names its top with `-s` (the loop bench's compile, the pin-order check and `make rtl`), so Icarus elaborates that module alone.
