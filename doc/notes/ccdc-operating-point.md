# ccdc: operating point needs source stepping

The DC operating point of the cell failed gmin stepping and took about 1600 iterations of source stepping (6 s), because the dynamic TSPC nodes float while a clock is stopped. The benches start every transient with `uic` and hold `rst` high for the first 0.3 ns, and every figure is taken after `rst` falls.
