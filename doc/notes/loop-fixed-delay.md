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

Mismatch samples held fixed codes pasted from a nominal run (`SAMPLE_CODES`, count 2, coarse 6, fine 13 at the
last), so a change of the core left them at stale codes. Each sample now starts from the model's own lock codes,
centred, that the committed parameters of its corner give (`sample_start` in narix/loop.py, narix/params/, written
by `python3 -m narix.params`), and takes its zero-skew fine code from its own skew there. With the parameters of
commit d358a9e that start is count 2, coarse 8, fine 21 at typical.

## With the benches as the core

With the receiver tree of metal, the replica, the detector buffer and every block bench loaded and driven as the
core (commit dd36bf5), the model's own sum still misses the held run by 87.0 ps at typical
(`model_fixed_delay_error_ps`, `signoff sim signoff/narix.toml loop --corner typ --samples 0`, schematic), down from
103 to 122 ps. The ccdc pair holds most of it: in the held run the cell takes 1852.8 ps from `clk` to `done_a` at
count 2, where the ccdc bench gives `d_2` = 1800.7 ps from its trigger to `done`, so 52 ps of the 87 lie in the
cell's delay in the core against its bench. The other 35 ps are spread over the rest of the path and were not
split further. The ccdc bench drives its trigger from its own inverters and loads `done` with one inverter; in
the core `clk` comes from the receiver's distribution driver with 15 fF of route and `done_a` drives the combiner
over 2.4 fF, and the cell shares the supply and the substrate of the whole core. Making the ccdc bench's trigger
and `done` load those of the core is the next step.

The count check of the transistor run takes code + 1 counter edges as right; the reason is in the counter's
note (doc/notes/ccdc-design.md, Edge count).
