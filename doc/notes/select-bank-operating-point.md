# Select bank bench with no operating point at slow and cold

At the crossing slow_cold (ss, 1.14 V, -40 °C, worst-case passives) the `select_bank` bench stopped before its
transient: dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice reported NaN on
`source_n`, the first inverter's output, with "timestep too small" at the initial point. The blocks bench runs the
same deck for the model's tables, so at slow_cold it gave no delay-range or lock figure either
(runs/crossings.md of commit 1c0cc8d).

Cause: the bank's 63 latches and their transmission gates hold nodes that reach ground and the supply only through
off transistors. At -40 °C the leakage of the slow devices is so small that the Newton iteration of the operating
point finds no usable path on those nodes, and the first step that fails spreads NaN through the matrix. The
deck has no fault of its own: it runs at the three corners and at the other crossings.

Fix: `.option rshunt=1e12` in benches/select_bank.sp, a 1 TΩ shunt from every node to ground (1 pA at the
supply), which is far below the devices' own leakage at every corner. The deck now runs at slow_cold in 40 s and
gives a settling margin of 183 ps and `code_moved` = 1 (ngspice by hand on the deck that signoff wrote).

The figures of the three corners do not move: `signoff sim signoff/narix.toml select_bank --samples 0` before and
after the change printed the same `t_fine_rise`, `t_fine_fall`, `t_coarse_rise`, `t_coarse_fall`, `fine_entry`
and `settle_margin_ps` to every printed digit (129.7, 190.4 and 95.7 ps of margin at typical, slow and fast;
schematic with the extracted fine line).

## Without the shunt

The shunt hid any later floating node in the deck, so it is gone. The bench now starts the bank's latches from
a `.nodeset` on each latch's outputs (coarse 0, fine 0), and with the core's loads in the deck (tree, replica,
detector buffer and the select flops) the operating point at slow_cold also needed `.option klu`: a solution
exists, and the default sparse solver lost it (doc/notes/select-bank-bench-as-core.md). Silicon powers up with
random selects until the first combiner edge that loads the bank.
