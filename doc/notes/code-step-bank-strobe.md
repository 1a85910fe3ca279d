# Code-step harness ran the fast corner without its codes

The code-step harness (benches/code_step/harness.sp) strobes the code bank once, at 0.4 ns, from a source through
an nx_inv_4. At fast the bank's TSPC flops kept none of the bits that should rise: a short run of the select-word
case at fast (count 8, ngspice by hand on the deck of commit 3b7b7c0 with the fast header of `signoff sim`) read
`q0` to `q5`, `qinv` and `qbyp` all at 0 V from the strobe to the end, while the deck asked for count 8. The cells
then ran at count 0 and the combiner rose 0.8 ns after every receiver edge at any count and frequency. Typical and
slow took their codes (the combiner's delay after the receiver edge grew by one ring period per count step).

Cause: the same keeper race as in the core (doc/notes/code-bank-strobe-edge.md). On a slow strobe edge the n keeper
of nx_tspc_dffk wins against the write at −40 °C. The core's div4 drives `clk_div_b` from an nx_inv_8 since then,
and the harness kept the nx_inv_4.

So the code-step figures at fast in the runs before commit 47dde59 (`code_step_edge` 21.9 ps and `code_step_pulse`
49.0% in the `.ci/run` of b5679fb) were taken at count 0 and without bypass, not on the cases they name.

Fix: the harness drives the strobe with an nx_inv_8, as div4 does. In the same short run `q3` then rose to the rail
at the strobe and held count 8. The code-step bench now reads the bank's outputs at the end of every case and fails
the case when they are not its count, `invert` and bypass (`check_bank` in narix/code_step.py), so a bank that
drops its codes can no longer give a figure.
