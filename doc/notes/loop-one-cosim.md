# One co-simulation a process in the settling run

The first settling deck had three d_cosim instances: the controller and one behavioural model in each `ccdc`. ngspice
crashed with "This VVP simulation has already run and can not be reused". Two Verilator models, or one Verilator
and one Icarus model, crashed the same way. One ngspice process runs one co-simulation.

Fix: the two cells sit in one subcircuit, `ccdc_pair` in `spice/ccdc.sp`, and its behavioural stand-in
(`benches/behav/ccdc_pair_behav.sp`) holds the only d_cosim instance of the settling run. That instance runs the
controller and both behavioural cells together (`benches/cosim/narix_settle_cosim.v`). The nets between the core
and the logic carry the prefix `ctl_` in the loop harness, and the settling deck declares them global, so the
instance inside the pair reaches them.
