# Select bank bench as the core sees it

benches/select_bank.sp drives the bank and ends both lines the way spice/narix_core.sp does. The bank's inputs come
from kit cells through the core's routes, and `clk_out` drives the receiver tree and the replica, so every net of
the bank sees the driver and the load it has in the core. The earlier bench drove the selects and `ready` from
ideal sources with no route and ended `clk_out` in an ideal 90 fF.

## Drivers and loads

| Net | Driver | Load besides the bank |
|---|---|---|
| `comb_out` | nx_inv_1 into nx_inv_4 from a 200 MHz pulse (combiner stand-in) | 13.0 fF |
| `ready` | sg13g2_dfrbpq_1 on the word clock | 22.0 fF |
| `cs10`, `fs2` to `fs13` (moved) | sg13g2_dfrbpq_1 on the word clock | 22.0 fF coarse, 13.6 fF even fine, 18.6 fF odd fine |
| `cs0` to `cs9`, `fs0`, `fs1` (held high) | sg13g2_tiehi | as above |
| `cs11` to `cs31`, `fs14` to `fs30` (held low) | sg13g2_tielo | as above |
| `clk_out` | out_driver | rx_tree_root, tree_replica and 5.4 fF |
| `fb` | tree_replica | pd_buffer into bbpd, 5 fF on `pd_clk` and on `pd_fb` |

The word clock is a pulse through an sg13g2_buf_4, and the flops' D inputs come from sources. `fe` comes from a 200
MHz source through an nx_inv_2, and its phase against `fb` does not enter the figures. The tree, the replica and
the detector run from their own supply (`vtree`) and the register and tie cells from another (`vlogic`), so `vdd`
carries only the bank, the lines, the output driver and the combiner stand-in.

The word clock edge at 0.2 ns sets coarse 10, fine 14 and `ready` high, and the edge at 7 ns sets coarse 11, fine 2
and `ready` low. The bank loads the first word at the combiner edge of 5.5 ns. After the second toggle it must hold
the old word at the edges of 8 and 10.5 ns and take the new one at 13 ns, which `code_moved` checks as before. At
slow_cold `ready` reaches the bank 0.7 ns before its flops first clock (hand run below).

## Start of the run

The 63 latches hold at t = 0, so their content is whatever the operating point finds. The bench sets it with a
nodeset on each latch's outputs (`qcN` and `qfN` at 0, `xselect.qcN_n` and `xselect.qfN_n` at `vdd`), and the lines
run at coarse 0 and fine 0 until the first load. The word register and the bank's ready flops are in reset at t =
0. In a hand run of the slow_cold deck that signoff wrote (ngspice with extra measures, schematic), no latch output
rose above 6 mV and the pulse stayed below 3 mV before the load at 5.5 ns, and `qf2` and `qc0` first crossed
mid-rail at 6.39 and 6.40 ns, after that load.

Silicon has no such state. It powers up with random selects in the 63 latches, and the lines run on that random
code until the first combiner edge that loads the bank. That edge is the first one when the ready flops power up
with `ready_2` and `ready_3` unequal, and otherwise comes within two `clk_div` periods.

The product circuit is unchanged. The shunt of doc/notes/select-bank-operating-point.md is gone.

## Failures on the way

- Without `rshunt` the operating point at slow_cold (ss, 1.14 V, -40 °C) failed as before: gmin stepping and source
  stepping failed and ngspice reported NaN from `source_n` on. Nodesets on the latch outputs were enough for the
  bank with ideal select sources (a hand run converged by dynamic gmin stepping). Once the tree, the detector, the
  register and the tie cells were in, they no longer were, and neither were extra nodesets or initial conditions on
  the detector's dynamic nodes. Shunting the internal nodes of one group of cells at a time found no single
  culprit, and nodesets on every node taken from a shunted solution converged at once, so a solution exists and the
  default SPARSE 1.3 solver loses it. With `.option klu` the operating point converges by dynamic gmin stepping at
  slow_cold, with or without the nodesets. The nodesets stay, because they define the state.
- A start from zero (`uic` with `.ic` on the latches) was tried first. The supply step at t = 0 pushed `qf0` to
  0.60 V and `xselect.qf0_n` to 1.74 V within the first femtoseconds at typical, close to losing the latch.
  Starting the supply nodes at `vdd` as well made `qf0` flip to 1 within 30 ps, most likely because the models'
  internal nodes still start at 0 V. The power-up edges of the combiner stand-in also shifted the edge count of
  `t_fine_fall`, which read -4.3 ns. We went back to an operating point.
- The word clock buffer was first connected input first. Kit cells take their output first (`X A VDD VSS`), so the
  buffer drove the source, the word clock never rose, no word was loaded and the select measures found nothing.

## Figures

| Corner | `settle_margin_ps` | `code_moved` | `t_fine_rise` (ps) | `t_coarse_rise` (ps) |
|---|---|---|---|---|
| typ | 92.06 | 1 | 656.1 | 71.1 |
| slow | 142.72 | 1 | 929.3 | 99.9 |
| fast | 62.60 | 1 | 474.5 | 51.9 |
| slow_cold | 137.78 | 1 | 900.1 | 95.2 |

These come from `signoff sim signoff/narix.toml select_bank --corner typ|slow|fast` and `signoff sim
signoff/crossings.toml select_bank --corner slow_cold`, schematic with the extracted fine line. The delays
`t_fine_*` and `t_coarse_*` lie ahead of the output driver and moved by less than 0.5 ps.

The settling margin is 9 ps lower at typical than with ideal select sources (101.31 ps, and 148.23 ps at slow_cold,
from the same commands on the bench of commit 929d07f). Each latch is written through its select route, and the
flop's output stage now supplies that current where an ideal source held the net at the rail. In hand runs of the
typical deck, ideal sources in place of the register and tie cells gave 101.31 ps again, and the register and tie
cells without their route capacitors gave 90.79 ps. The fast corner keeps 12.6 ps above the 50 ps of row
`settle_margin`.

By hand, ngspice takes about 1 min 40 s on the typical and slow_cold decks, against about 1 min for the earlier
bench.
