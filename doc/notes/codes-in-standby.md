# CODES in standby read a snapshot older than the park

With the snapshot taken only on a read, the first register testbench run read CODES in standby as 0x000f0403 where the core held other codes. The last snapshot had been taken by a read long before standby, tracking had moved the codes since, and `clk_div` stopped before any read could ask for a new one.

The sequencer's own registers cannot change while it is parked, until the register block itself releases the park (by clearing standby, or by a command that wakes a failed search). While `asleep` is set and the park is not being released, STATUS, CODES and TRACK are therefore read from the sequencer's registers in place, with no copy and no wait. Events are still taken from requested snapshots only, so none is counted twice. The standby case of `tb_regs` now checks that CODES reads the held codes without a wait state.
