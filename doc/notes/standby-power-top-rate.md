# Standby power at the top of the input range

## What failed

The specification holds standby to 50 µW at typical and names no input rate for it, so the limit holds with the
forwarded clock running anywhere from 50 to 400 MHz. The standby bench ran only at 200 MHz and parked only a core
that had never run, where it read 25.3 µW in the `.ci/run` of d358a9e. Parked at 400 MHz in bypass (coarse 3,
fine 0), the whole core drew 60.8 µW from power-up and 62.6 µW parked after a lock, and at 200 MHz a park after
a lock read 30.6 µW against 25.1 µW from power-up (typical, schematic with the extracted fine line).

## Cause

Standby gated only `clk` and `clk_b`. Everything that hangs on `fe` kept switching at the input rate. A deck of
the parked front end, the receiver's standby stage, the detector buffer and the detector, each on a supply of its
own (`signoff sim` at typical, 400 MHz, `fb` still), split the power:

| Stage | Power at 400 MHz, parked |
|---|---|
| `rx_front` charging `fe` | 12.2 µW |
| the receiver's standby stage, gate latch clock and NAND on `ref` | 4.9 µW |
| the detector buffer (`fe_n`, `pd_clk`, `settle_ref`) | 30.3 µW |
| the detector's sampler and retiming flop | 13.2 µW |
| sum | 60.6 µW |

The rest of the core drew well under 1 µW parked from power-up. The bench missed it because it never ran above
200 MHz, where the same stages take half as much.

## Fix

Every stage behind the first inverter of each detector buffer half stops in standby, in both halves alike. The
first inverter stays, because it stands for a lane's data receiver and `fe` must keep exactly that load.

- `pd_clk` and `pd_fb` come from `nx_gated_inv_4`, a NOR of the input and `sleep` whose pull-up (6 µm behind a
  12 µm header) matches an nx_inv_4, so the sampling edge keeps its strength. They rest low.
- The settle stage is an nx_nor2_1 with `sleep`, so `settle_ref` rests low.
- The receiver's standby stage is an nx_nand2_1 with `sleep_n`, so `ref` rests high and the gate latch stays shut
  on a low `enable`. On wake `ref` can fall only while `fe` is low, so the gate still opens on a whole pulse.
- The feedback half has the same three gates, on the same signals.

`sleep` moves on the falling `fe` edge, when every one of these outputs is already at its rest level, so none of
them makes a partial pulse at the park. `sleep` now also drives both headers and 76 µm more route, so its
inverter is an nx_inv_2.

## First attempt: the sampler's clock resting high

The first version held the three stages high with NANDs on `sleep_n`, one gate type for all of them. The split
deck still read 6.8 µW in the detector alone. The TSPC sampler has a floating node in every static state, and the
operating point of the detector with its clock and `d` held (`signoff sim`, the detector alone) shows which state
is safe:

| `pd_clk`, `pd_fb` | typical | slow | fast |
|---|---|---|---|
| low, low | 0.002 µW | 0.003 µW | 0.74 µW |
| low, high | 0.002 µW | 0.003 µW | 0.74 µW |
| high, low | 0.0005 µW | 0.003 µW | 0.0008 µW |
| high, high | 6.7 µW | 8.3 µW | 9.8 µW |

With the clock and `d` both high, the sampler's `y` node has no driven path and settles at mid-rail (0.55 V at
typical), where it holds the next stage half on. A NAND on the feedback half rests `d` high, and `fb`'s own parked
level depends on `invert`, so only a clock that rests low is safe whatever `d` does. That is why the sampler's two
inputs now rest low through NORs, and why the receiver's stage alone keeps a NAND.

## What it costs

The gated stages load `fe_n` with 12.5 µm of gate in place of 9 µm, so `pd_clk` rises about 9 ps later at typical
in both halves alike, and `clk` follows `fe` 20 ps later (rx_buffer bench, typical). The detector clock's lead
over the falling `clk` fell to 0.124 ns at fast and 0.241 ns at slow, so the flow's input delay on `pd_late` and
`overrun` is now 0.11 ns at most (doc/notes/flow-detector-clock-lead.md). The model's committed parameters were
written again from the block benches (`python3 -m narix.params`).
