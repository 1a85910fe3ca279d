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

Fix, for now: the layout commit is reverted (6f5f930), so the loop runs the schematic with its estimates again.
The layout, its configuration and the fine bench stay in b8573a8. They come back together with the extracted
line in the loop benches, which changes the line's delay the same way. The model must then agree at the new
typical lock. The count 5 settling gap of 11 cycles is the case to study first.
