# Snapshot read missed when psel rose at the clock edge

With `pclk` at 200 MHz, `tb_regs` read STATUS as OVERRIDE after a load_track that the sequencer had already taken into TRACK. The read returned the snapshot of an earlier read without waiting.

The testbench drives `psel` a random whole number of nanoseconds after a `pclk` edge, so at a 5 ns period it sometimes rises exactly at the next rising edge. The register clock's gate had not yet seen the enable at that edge, so the edge that ends the setup cycle never reached the register block, the request was not toggled, and in the access cycle no snapshot was in flight, so `pready` stayed high. A real APB master changes `psel` a clock-to-output delay after the edge, but the register block should not rely on one particular edge to ask.

A read now asks in any cycle of its transfer until it has asked once (a flag cleared at the end of the transfer), and while `clk_div` runs it waits until it has asked and the snapshot has arrived. Every `tb_regs` case passes at all five `pclk` frequencies, and a check that the snapshot register changes only while a read waits for it with `clock_alive` high was added to the clock-loss read case.
