# Clock gate instance name rejected by read_slang

`read_slang` stops on `rtl/narix_clock_gate.sv` with "expected a declaration name" at `sg13g2_lgcp_1 cell (...)`. `cell` is a reserved word of SystemVerilog (library configurations), so slang cannot take it as an instance name. Yosys defines `SYNTHESIS` for its front ends, so the branch with the kit's cell is read even without `-DSYNTHESIS`, and the whole read fails as soon as `rtl/*.sv` is given, whether or not a module uses the gate. Icarus accepts the name, which is why the RTL benches pass.

The fix is to rename the instance (for example `gate_cell`). The file is shared with the sequencer's clock gating, so it was left as it is here, and the Yosys counts in doc/notes/register-power.md were made on a copy with the instance renamed. The stock flow reads the RTL with slang as well, so it fails the same way until the rename lands.
