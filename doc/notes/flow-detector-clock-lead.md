# Detector input delay taken from the wrong clock

The flow's SDC times `pd_late` and `overrun` from the falling edge of `ref`, the receiver clock `clk` that also
clocks div4. Its input delay was the retiming flop's clock to output alone (0.14 ns at fast, 0.27 ns at slow,
flow/bbpd_clock_to_output.sp), measured from the detector's own clock pin.

## What failed

The detector is not clocked by `clk`. It was clocked by `fe`, which led `clk` by the standby gate and the
distribution driver (166 ps at typical in the rx_buffer bench of the `.ci/run` of 5a056c2), so `pd_late` moved
that much earlier than the SDC said. Setup was pessimistic by the lead, and hold, the check that can fail at
400 MHz, optimistic by it.

## Fix

The rx_buffer bench now prints `pd_clk_lead_fall`, how far the detector's clock `pd_clk` falls ahead of `clk`,
with the detector buffer in place. The SDC's input delay is the clock to output less that lead, both from
`signoff sim` at slow and fast on the merge of the wire estimates, bench loads and detector buffer (schematic):

| Corner | Clock to output (ns) | `pd_clk_lead_fall` (ns) | Input delay (ns) | SDC |
|---|---|---|---|---|
| fast | 0.179 | 0.077 | 0.102 | min 0.10 |
| slow | 0.342 | 0.158 | 0.184 | max 0.19 |

The div4 latency moved with the loads as well (0.215 ns at fast and 0.407 ns at slow, flow/div4_latency.sp), and
the SDC takes 0.21 and 0.41.

## With the standby stage off fe

The receiver's standby stage now takes `fe_n` from the detector buffer's first stage (an nx_inv_2), so `clk` has
one stage more behind `fe` than `pd_clk` has. The lead grew, and `pd_late` now moves sooner after the falling ref
(`signoff sim signoff/narix.toml rx_buffer` at slow and fast, schematic):

| Corner | Clock to output (ns) | `pd_clk_lead_fall` (ns) | Input delay (ns) | SDC |
|---|---|---|---|---|
| fast | 0.179 | 0.126 | 0.053 | min 0.05 |
| slow | 0.342 | 0.250 | 0.092 | max 0.10 |

Hold at fast loses 0.05 ns of its margin to this.
