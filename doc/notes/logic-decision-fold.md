# Decision folded back into the candidate cones

## What was seen

The sequencer, tracking and lock detect were rewritten to build each next state for both values of `late` from
registered values, with `late` selecting between the two at the end. Mapped with Yosys and abc on the slow
Liberty, the longest path from `pd_late` or `overrun` into a flop was still 12 levels (into the search
registers). With `(* keep *)` on the candidate nets it was 8 levels, into a `count` flop.

## Cause

abc is free to restructure the whole cone, and it moved `late` deeper where the two candidates share logic.
With the candidates kept as nets, `opt_dff` still turned parts of the final selection into flop enables, whose
logic again mixes `late` with other terms.

## Fix

`rtl/narix_decision.sv` makes the last selection of kit `sg13g2_mux2_1` cells in synthesis (a plain `?:` in
simulation). Synthesis cannot see through them, so the path from either input is one AND gate and one
multiplexer (2 levels), and the flow can buffer `late` as a tree. The `keep` attributes were removed.
