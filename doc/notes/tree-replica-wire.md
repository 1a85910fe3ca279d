# Replica error over the cap corner

The replica is one root-to-leaf branch of the receiver tree. In commit 5a056c2 it modelled each wire as an rppd between two cap_cmim halves, while the tree model in benches/rx_tree.sp used fixed `cw_*` capacitors for the same wires. cap_cmim moves by about 10% with the cap corner and the tree's estimate does not, so the replica ran late wherever cap was wcs and early wherever it was bcs. At ss_bcs, slow transistors met a replica 15.8 ps early. The static phase error was judged at the replica, so this error never entered the row.

## Fix

The replica and the tree now share one wire element, `tree_wire` in spice/tree_wire.sp: an rppd 2 um wide between two halves of the wire's fixed capacitance estimate. The trunk is 28 um of rppd (3664 ohm) with 40 fF, and the branch 18 um (2368 ohm) with 20 fF, as before. Both use the same sg13g2_buf_8, sg13g2_buf_8 and sg13g2_buf_4 path, and the replica carries the input buffers of its sibling branch and lane. spice/tree_replica.sp includes the element, and the tree models (benches/rx_tree.sp, benches/loop/tree_root.sp) rely on that include, because every deck with a tree also holds the core or the replica.

The out_driver bench now loads the replica with a real bbpd, clocked near the rising fb edge as in lock, in place of an nx_inv_2. Its data input, with its dummy gates, is larger than the 4 fF that was allowed for it, so the replica's lane wire is 12 fF where the tree's lane has 20 fF. The replica leaf keeps the eight sg13g2_inv_1 clock pins, while the tree's measured lane in the out_driver bench has eight sg13g2_dfrbp_1.

## Result

`signoff sim signoff/narix.toml out_driver --corner C --samples 0` at commit 882b0e6, and the crossings through a configuration made by `narix.crossings.run_config` from signoff/crossings.toml (build/, not committed). Schematic netlists throughout.

| Corner | t_leaf (ps) | t_rep (ps) | rep_err (ps) | rep_err before (ps) | p_rep (uW) |
|---|---|---|---|---|---|
| typ | 507.3 | 507.4 | +0.1 | -0.4 | 97.3 |
| slow | 643.5 | 643.1 | -0.3 | +16.3 | 85.3 |
| fast | 405.1 | 405.6 | +0.5 | -11.1 | 113.7 |
| slow_cold | 667.7 | 666.5 | -1.2 | +16.4 | 83.9 |
| fast_hot_low | 452.4 | 453.2 | +0.9 | -11.6 | 100.2 |
| ss_bcs | 598.3 | 598.1 | -0.2 | -15.8 | 85.1 |
| ff_wcs | 446.3 | 446.7 | +0.4 | +12.5 | 114.9 |

The earlier figures are those of the CI run of 5a056c2 (typ, slow, fast) and of runs/crossings.md. The replica's insertion delay stays near 500 ps at typical, and its supply power is the same as before within 2 uW. Mismatch samples of the out_driver bench were not run.
