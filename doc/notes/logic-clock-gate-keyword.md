# Clock gate instance named after a keyword

The first flow run on commit f0f0d9a stopped in synthesis. Yosys's slang front end refused
rtl/narix_clock_gate.sv with `expected a declaration name` at the instance of `sg13g2_lgcp_1`, which was named
`cell`. That is a reserved word of SystemVerilog (configurations), and Icarus accepts it only because it does
not enforce it. The flow reads every file under rtl/, so the wrapper stops synthesis even while no block
instantiates it.

The instance is now named `latch`. Icarus and slang both read the file, and the flow bench runs past synthesis.
