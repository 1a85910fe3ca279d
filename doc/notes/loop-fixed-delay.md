# Model's fixed delay against the loop

Closed by the held-code run (doc/notes/loop-held-code.md).

The loop bench took the fixed part of the loop delay (receiver distribution, combiner set path, driver and
replica) from the block benches, and the model's lock codes from that and the delay tables. On transistors the
loop at those codes sat 79 ps late at typical, 34 ps at slow and 71 ps at fast, because each block bench loads its
block with an estimate of the next stage and the core's own loads differ. The transistor run started that far
from lock, and its static phase error showed the model's error.

The loop bench now runs the whole core on transistors at the model's codes first. Its skew gives the loop's own
fixed delay, which the model takes for the settling comparison, and the zero-skew codes, from which the sweep,
the settling run and the transistor run start. The block-bench estimate still misses by 65 ps at typical, 61 ps
at slow and 105 ps at fast (`model_fixed_delay_error_ps`, schematic,
`signoff sim signoff/narix.toml loop --corner typ,slow,fast --samples 0`), and between 18 and 115 ps in the five
mismatch samples at typical, so the held-code run is what the loop's figures stand on.

Mismatch samples no longer place their codes with the model: each holds fixed codes near the middle of the fine
line (count 3, coarse 9, fine 16, `SAMPLE_CODES` in narix/loop.py, from the nominal run at typical) and takes its
zero-skew fine code from its own skew there, −32 to +14 ps over the five samples of the CI run recorded in
runs/signoff_ci.txt (zero-skew fine 15 to 20).

The count check of the transistor run takes code + 1 counter edges as right; the reason is in the counter's
note (doc/notes/ccdc-design.md, Edge count).
