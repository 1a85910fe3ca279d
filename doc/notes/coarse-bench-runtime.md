# Coarse line bench run time

The first coarse_line testbench spent most of its time on operating points. Direct Newton iteration does not converge on the 64-gate nand chain, and ngspice then falls back to dynamic gmin stepping, which took about 400 iterations (2.5 to 4 s) for every code. With 32 codes that alone was over 90 s of CPU.

The bench now sets `noopiter gminsteps=0`, so each operating point goes straight to source stepping, which converges in about 70 iterations. Each code also runs only until its rising edge has left the line, using the first falling and rising edges after the operating point. The line is static between edges, so these give the same delays as a running clock.

The transient itself remains the larger cost. Each Newton iteration evaluates the 450 PSP devices of the line in about 6 ms, and the time step has to stay at 20 ps or less. With a 50 ps maximum step the delay at code 16 came out 23 ps long against a 5 ps reference, while at 20 ps it was 15 ps long. The rise and fall errors track each other, so the rise to fall difference is not affected.
