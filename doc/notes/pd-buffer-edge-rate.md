# Detector buffer: equal stages, unequal delays

The detector buffer (spice/pd_buffer.sp) puts the same two-stage buffer in front of both bbpd inputs, so that `fe` can carry only the load of a lane's data receiver while the sampler still compares `fe` with `fb`.

## What failed

With the two sides built alike, `fb` took longer through its side than `fe` did through its own. The difference was 25.2 ps at typical, 33.5 ps at slow and 17.9 ps at fast, which would have put the leaf about 25 ps ahead of `data_fe` at typical. The loop locks `pd_fb` to `pd_clk`, so the whole difference is a static phase error.

## Cause

The two inputs do not have the same edge. `fe` comes from the front end's nx_inv_2 with a light load and rises in 33 ps (20 to 80%), while `fb` comes from the replica's leaf buffer with the lane's load and rises in 76 ps, fast to about 0.75 V and slowly after that. The first stage of each side has a response time of about 50 ps, so it still integrates the slow tail of `fb`. The difference scales with the gate delay (about 0.27 of the side's delay at every corner), so neither a lighter first stage nor a lower switching point removed it:

| First stage | Difference at typical (ps) |
|---|---|
| nx_inv_1 into 4.5 um, as built | 25.2 |
| nx_inv_1 into one nx_inv_1 | 22.6 |
| p 0.5 um, n 1.0 um | 21.7 |
| four stages, the first into 0.45 um | 18.7 |

The old detector did not show this because `fe` carried about 12 um of gate and rose in 67 ps, close to the edge of `fb`.

## Fix

The reference side's first stage carries one extra gate, an nx_nor2_1 input (`xfe_trim`), which slows that side by about as much as the slower `fb` edge slows the other. Because the trim is a gate load on the same kind of stage, it tracks the difference over the corners:

| Trim on the reference side | typ (ps) | slow (ps) | fast (ps) |
|---|---|---|---|
| none | 25.2 | 33.5 | 17.9 |
| nx_inv_2 input | -4.0 | -8.4 | -3.9 |
| nx_nor2_1 input | 5.6 | 5.5 | 3.3 |

The figures are the `fb` side's delay less the `fe` side's (schematic). They come from a hand deck with the same pad, receiver, data receiver, replica and tree path as benches/pd_buffer.sp, but with the output edge from two nx_inv_8, run with ngspice on the corner headers of the recorded CI run of 5a056c2. The trim depends on the `fb` edge, so it must be checked again when the replica's leaf or its wire estimate changes. benches/pd_buffer.sp measures it as `added_mismatch`.

## Trim removed

The trim depended on the `fb` edge, so it moved with every change of the replica, and it left 6.4 ps at slow and
cold. `fb` now has the edge of `fe` at its source (doc/notes/replica-metal-tree.md), the trim is gone, and the two
halves are one circuit. The receiver's standby stage takes `fe_n` from the buffer's first stage, so that stage is
a whole nx_inv_2, and the second stage is an nx_inv_4. `added_mismatch` reads +1.2, -1.1 and +3.0 ps at typical,
slow and fast and -0.8 ps at slow and cold. Over 20 mismatch samples at typical it ranges from -3.6 to +4.9 ps
with σ 2.17 ps (`signoff sim signoff/narix.toml pd_buffer --corner typ --samples 20`, schematic).
