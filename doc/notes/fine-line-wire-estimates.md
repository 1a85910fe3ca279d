# Fine line without its wire estimates

The drawn fine line (commit b8573a8) took the `cw_*` wire estimates out of spice/fine_line.sp, because LVS
refuses ideal elements there. The narix benches kept simulating that schematic, now with no wire load on the
line, and the `.ci/run` of that commit failed one row:

- The typical lock moved from count 3, coarse 10 to count 5, coarse 2, fine 14. The fine line got shorter, so
  the fixed delay the lock must make up changed.
- At count 5 the settling run settled at cycle 44 and the model settled at cycle 33. That gives a
  `settle_error_pct` of 25% against the limit of 20. Slow and fast stayed met, and the lowest of the three
  corners was 6.1%.
- The drawn line itself passed: `signoff run signoff/fine_line.toml` ended SIGNOFF PASS, and the range over
  the largest coarse step on the extracted line was 2.22, 2.18 and 2.35.

The layout commit was reverted (6f5f930) and then brought back together with the extracted line in every bench
of narix.toml (the fine line's layout key), the select bank ahead of the lines and the model's new fixed delay.
The extracted line carries 68 fF of wiring against the 16 fF of the old estimates, and the bank adds about 1.1 ns
at typical, so the typical lock moved again (count 3, coarse 0 to 1 on the typical block tables). The settling run
and the model are compared at that lock in the next whole CI run.
