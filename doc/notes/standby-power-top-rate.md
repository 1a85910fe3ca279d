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

`sleep` stops the stages behind the first inverter of each detector buffer half that standby does not need, in
both halves alike. The first inverter stays, because it stands for a lane's data receiver and `fe` must keep
exactly that load.

- `pd_clk` and `pd_fb` come from `nx_gated_inv_4`, a NOR of the input and `sleep`, and the settle stages from
  `nx_gated_inv_1`. Each presents exactly the gates of the inverter it replaces to `fe_n` (or `fb_n`), with the
  p device behind a header to `vdd`, so `fe_n`, and with it `clk`, keeps its timing. `pd_clk` rises about 4 ps
  later in both halves alike.
- They rest low. `sleep` rises just after a falling `fe` edge, when `pd_clk` and `settle_ref` are already low,
  so neither the sampler's clock nor the settle flops see a partial pulse. `pd_fb` falls if `fb` was high, which
  moves only the sampler's data.
- The receiver's standby stage keeps running. The gate latch must see `ref` low to take `run` at a wake, and
  that stage costs 4.9 µW at 400 MHz.
- `sleep` now also drives both headers and 76 µm more route, so its inverter is an nx_inv_4, and it still falls
  sooner after `run` than the gate can pass an edge.

## First attempt: the sampler's clock resting high

The first version held the stages high with NANDs on `sleep_n`, one gate type for all of them. The split deck
still read 6.8 µW in the detector alone. The TSPC sampler has a floating node in every static state, and the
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
level depends on `invert`, so only a clock that rests low is safe whatever `d` does.

## Second attempt: a heavier fe_n

The second version had NORs that pulled up as strongly as an nx_inv_4 (6 µm behind a 12 µm header, and an
nx_nor2_1 for the settle stage), and stopped the receiver's standby stage too, with a NAND on `sleep_n` that held
`ref` high. It read 22.9 µW parked at 400 MHz, but it loaded `fe_n` with 12.5 µm of gate in place of 9 µm, so
`clk` followed `fe` 20 ps later at typical. The model's lock at 200 MHz and typical then moved from count 2,
coarse 8 to count 3, coarse 4, where the loop bench's behavioural stand-in did not settle before the
controller's first move (`.ci/run` of 34fb178: held_stand_in skews -10.7, 9.0, -5.0 and 6.8 ps), and the loop
rows at typical gave no value. The lock codes that the loop bench takes are the smallest error over every count
and coarse pair, so a shift of 4 ps in the fixed delay can move them to another count. The gated stages now
keep the input of the inverters they replace, and the fixed delay moved by under 2 ps. The loop bench now
also locks at the lowest count that fits (doc/notes/loop-held-code.md), so a shift of a few picoseconds no longer
moves its runs to another count.

## What it costs

The stacked pull-up has less overdrive than an inverter's, so the detector buffer's added skew spreads more:
σ 2.50 ps over 60 mismatch samples at typical, where the nx_inv_4 stages gave 2.00 ps over the same number
(`signoff sim signoff/narix.toml pd_buffer --corner typ --samples 60`, schematic), and 2.69 ps over the 20 samples
of the `added_mismatch_spread` row (limit 3.7 ps). Three sigma is 7.5 ps of the 11 ps that the static phase error
budget gives this item.
