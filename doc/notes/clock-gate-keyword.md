# Clock gate instance named with a keyword

## What was seen

`yosys -p "read_slang rtl/*.sv --top narix_ctrl -DSYNTHESIS"` stopped with `rtl/narix_clock_gate.sv:9:17: error:
expected a declaration name`. Icarus compiles the file, because it never reads the `SYNTHESIS` branch.

## Cause

The kit cell is instantiated as `sg13g2_lgcp_1 cell (...)`. `cell` is a keyword of SystemVerilog (library
configurations), so slang cannot take it as an instance name. Once the name is changed, `read_slang` also needs
the Liberty read first with `read_liberty -lib`, so that `sg13g2_lgcp_1` is known as a black box.

## Fix

The instance needs another name (for example `gate`). The file is shared with the register block and was not
changed in the work on the sequencer. The depth runs in doc/notes/logic-depth.md read a copy with only the
instance renamed.
