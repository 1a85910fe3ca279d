# Replica tracking over corners

The replica copies one root-to-leaf branch of the reference receiver tree: the same sg13g2_buf_8, sg13g2_buf_8 and sg13g2_buf_4 path, the inputs of the sibling buffers, eight sg13g2_dfrbp_1 at the leaf, and each wire as an rppd between two halves of its capacitance. In the tree those halves were plain `cw_*` capacitors. In the replica they were cap_cmim (the smallest legal one is 1.14 um by 1.14 um, about 2.1 fF), and cap_cmim moves by ±10% with the cap corner while the tree's wire estimate does not. Both now use one wire element with fixed capacitance (tree-replica-wire.md), and the figures below are those of the cap_cmim replica.

## What failed

The first tree had 80 fF on the trunk and 40 fF on the branch with 0.5 um wide rppd. It matched to 0.2 ps at typical but the replica was 23 ps late at slow and 16 ps early at fast. The error is the cap_cmim corner shift times the wire resistance. With 0.5 um wide rppd, two mismatch samples at typical also spread `rep_err` from -13 ps to 8 ps.

## Fix

We halved the wire capacitance (40 fF trunk, 20 fF branch), so that more of each RC load is the gate capacitance of the next buffers, which the replica copies with the same kit cells. The resistance was raised to keep the insertion delay near 500 ps, and the rppd was widened to 2 um to reduce its mismatch. The lane wire in the replica is 4 fF short of the tree's, because the bbpd data input sits on the replica output.

| corner | t_leaf (ps) | t_rep (ps) | rep_err (ps) |
|---|---|---|---|
| typ | 507.4 | 507.0 | -0.4 |
| slow | 643.6 | 659.8 | 16.3 |
| fast | 405.1 | 393.7 | -11.4 |

The corner error is not removed, only reduced. Two mismatch samples at typical gave `rep_err` from -8.3 ps to 4.6 ps.

## Leaf changed for the loop

Later the replica's leaf became eight sg13g2_inv_1 clock-pin inverters, as in the tree's other lanes, in place of
the eight flops, because each flop cost about thirteen times the devices in every loop run (loop-run-time.md). The
table above was measured with the flops. The replica with the inverters and the shared wire element was run at
every corner and crossing in tree-replica-wire.md.
