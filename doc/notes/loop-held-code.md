# Held-code run and the fine sweep

The static phase error is read from runs of the whole core on transistors with static code sources and no
co-simulation. A first held-code run at the model's lock codes gives the loop's own fixed delay, and the codes of
the same count and invert that put the skew nearest zero. The sweep then holds the fine codes from four below to
four above that code, up and back down, and finds where `pd_late` flips.

The model's lock codes are those of the lowest count from the guard (count 2) up, without `invert` first, whose
delay lands within half a fine step of a whole number of periods. Many count and coarse pairs reach about the same
delay, and taking the smallest error alone moved the lock from count 2, coarse 8 to count 3, coarse 4 at typical
when `clk` moved by 20 ps, where the behavioural stand-in did not settle before the controller's first move
(doc/notes/standby-power-top-rate.md).

Three things went wrong on the way:

- The first held-code run failed its own check that the skew had stopped moving. At typical the skew repeated 95,
  102, 97 and 91 ps every four reference cycles, the pattern of the `clk_div` rate (clk-div-pattern.md). The run
  now averages the last four edges, one `clk_div` period, and fails only if that mean still moves. The count is in
  the cells from the third edge on, so eight reference cycles are enough.
- The zero-skew codes were first taken from the model's lock search with the corrected fixed delay. That search
  looks over every count and coarse code and picked count 4, coarse 2 in place of count 2, coarse 11, because both
  landed within a picosecond. The run now keeps the lock's count and invert and moves coarse and fine only,
  keeping the coarse code nearest the lock's among those within half a fine step of the best.
- Holding each code for several periods would have made the sweep the longest run of the bench. Each code is held
  for one reference period instead, switched a quarter period after the rising edge has left the fine line, so
  the next rising edge passes the line wholly under the new code. The run fails if a switch comes within 0.3 ns of
  a rising edge leaving the line, and pairs every fb edge with the code that was set when it left the line.

At typical (first-cut ccdc, development run of the loop script) the held skew at the model's codes was +96 ps, and
the sweep around fine 10 flipped between fine 10 and 11 going up and between 9 and 8 going down, 16.9 ps at the
farther code. The sweep took about 7.5 minutes of CPU and the held-code run about 4.

With the rebuilt counter and div4's own clock buffer (`signoff sim signoff/narix.toml loop --corner typ,slow,fast
--samples 0`, schematic, recorded at commit 24dba51), the held skew at the model's codes was +65.3 ps at typical,
+60.9 ps at slow and +105.2 ps at fast. With the select bank and the extracted fine line, the loop bench of the
`.ci/run` of 5a056c2 gives +54.3 ps, +63.3 ps and +83.5 ps (schematic). The sweeps flip at different codes going up
and coming down, because the detector's sampler holds its last decision over a band (doc/notes/bbpd-hysteresis.md),
so `sweep_flip_fine` is the middle of the two flips and `static_phase_error_ps` the largest skew of the four codes
beside them.

## At the tree leaf

The static phase error is now read where the lanes sample. The harness carries one root-to-leaf path of the
receiver tree below trunk 0 (benches/loop/tree_root.sp), and every fe edge of the held-code run and the sweep is
paired with the rising edge of the data receiver copy (`data_fe`) and the tree leaf edge beside it. The flips are
still those of `pd_late`. `static_phase_error_ps` is the larger leaf skew against `data_fe` of the two codes beside
each flip, and `static_phase_error_replica_ps` the same figure for `fb` against `fe`. A mismatch sample runs the
same two functions, so it prints both as well.

At typical (`signoff sim signoff/narix.toml loop --corner typ --samples 0`, commit 882b0e6, schematic with the
extracted fine line) the held skew at the model's codes was +51.0 ps at the replica and +63.0 ps at the leaf. The
sweep flipped between fine 15 and 16 going up and between 14 and 13 going down:

| Pass | Code | fb against fe | Leaf against data_fe | pd_late |
|---|---|---|---|---|
| up | 15 | +2.6 ps | +14.8 ps | 1 |
| up | 16 | +9.8 ps | +21.8 ps | 0 |
| down | 14 | -4.1 ps | +8.1 ps | 0 |
| down | 13 | -14.5 ps | -2.1 ps | 1 |

So `static_phase_error_ps` is 21.8 ps and `static_phase_error_replica_ps` 14.5 ps. The leaf reads about 12 ps later
than the replica at every code: `data_fe` runs 12.8 ps ahead of `fe` (loop-input-path.md), and the leaf 0.9 ps ahead
of `fb`. The slow and fast corners and the mismatch samples were not run with the leaf.
