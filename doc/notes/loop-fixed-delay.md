# Model's fixed delay against the loop

Closed by the held-code run (doc/notes/loop-held-code.md).

The loop bench took the fixed part of the loop delay (receiver distribution, combiner set path, driver and
replica) from the block benches, and the model's lock codes from that and the delay tables. On transistors the
loop at those codes sat 79 ps late at typical, 34 ps at slow and 71 ps at fast, because each block bench loads its
block with an estimate of the next stage and the core's own loads differ. The transistor run started that far
from lock, and its static phase error showed the model's error.

The loop bench now runs the whole core on transistors at the model's codes first. Its skew gives the loop's own
fixed delay, which the model takes for the settling comparison, and the zero-skew codes, from which the sweep, the
settling run and the transistor run start. The block-bench estimate still misses by 53.8 ps at typical, 63.2 ps at
slow and 83.7 ps at fast in the loop bench of the `.ci/run` of 5a056c2 (`model_fixed_delay_error_ps`, schematic), so
the held-code run is what the loop's figures stand on. When this closed (commit 980e564, `signoff sim
signoff/narix.toml loop --corner typ,slow,fast --samples 0`) it missed by 65, 61 and 105 ps, and by 18 to 115 ps in
the five mismatch samples at typical, which then still placed their codes with the model.

Mismatch samples no longer place their codes with the model: each holds fixed codes near the middle of the fine line
(count 2, coarse 8, fine 16, `SAMPLE_CODES` in narix/loop.py, from the nominal run at typical) and takes its
zero-skew fine code from its own skew there. In the `.ci/run` of 5a056c2 that skew was −40.8 to −3.6 ps over the
five samples (zero-skew fine 17 to 21, schematic). The `.ci/run` of 024b1f5, with the samples at count 3, coarse 9
and fine 16, gave −32 to +14 ps (zero-skew fine 15 to 20).

The count check of the transistor run takes code + 1 counter edges as right; the reason is in the counter's
note (doc/notes/ccdc-design.md, Edge count).
