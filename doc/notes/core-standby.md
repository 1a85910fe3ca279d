# Core standby: park and wake

The controller parks the core by clearing `run` and wakes it by setting `run` again. The codes stay in the logic, so nothing in the core needs to be kept across standby.

## Failure found: park cut a count and clk_div

The core used to reset the cells and div4 straight from `park`, the inverse of `run`. A partial core deck (receiver, bank, cells, window, combiner, div4) parked and woken four times at typical showed:

- cell A was reset 0.64 ns before the end of its count at the second park, so that count never gave `done`;
- `clk_div` fell 0.44 ns after `park` rose, while it was high. The controller clears `run` one flop delay after a rising `clk_div` edge, so at its own timing the old reset would leave a `clk_div` high pulse of well under 30% of the period. This is inferred from the delays and was not simulated with the old reset.

We moved the reset behind the gate with two flops on the falling `fe` edge (Park sequence below). The partial deck with the fix, run with the schedule of the standby bench, gave no runt on any of the nets below, every count of both cells ran its full 1.92 ns, and `clk_div` stayed high for 7.85 ns or more at every park.

## Park sequence

1. `run` falls. The receiver's gate latch follows `run` only while its clock `ref` (`fe` through two nx_inv_1) is low, so the gate closes with `clk` low and `clk_b` high and never cuts a receiver pulse. The falling `ref` edge that closes the gate still raises `clk_b`, so cell B starts one last count, which ends the last `clk_out` period.
2. Two `sg13g2_dfrbpq_1` flops clocked on the falling edge of `settle_ref` (`fe` through the detector buffer) carry `park` to `sleep`. `sleep` rises on the second falling `fe` edge after `run` falls, at least one reference period after the gate closed.
3. `sleep` resets both cells, div4 and the overrun window. Cell B's last count has ended by then, and `clk` has stopped, so no ring and no `clk_div` pulse is cut. `clk_div` ends low and `clk_div_b` high.

The front end keeps running in standby, as the data receivers need it. The flops take their clock through a NOR2 with `sleep`, so they stop once `sleep` is high. Neither the gate latch nor the NOR2 loads `fe` itself, which carries only the load of a lane's data receiver (doc/notes/loop-input-path.md).

## Wake sequence

1. `run` rises and clears both flops through their resets. `sleep` falls three gate delays after `run`, through the NAND2 with `park`, so the reset is gone before the gate can pass an edge.
2. The gate latch takes the new `run` while `ref` is low, and the gate opens on the next rising `ref` edge, so the first `clk` pulse is whole.
3. div4 leaves reset on its first `clk` edge, and `clk_div` first rises on the third.

| Net of `narix_core` | Parked | Use |
|---|---|---|
| `run` | low | from the controller |
| `park` | high | at once, clocks into the sleep flops |
| `sleep` | high | two falling `fe` edges after `run` falls, low at once on wake |
| `clk`, `clk_b` | low, high | gated receiver outputs |
| `clk_div`, `clk_div_b` | low, high | div4 in reset |

## Bench

benches/standby.sp runs the whole core at 200 MHz with codes near lock (count 2, coarse 10, fine 16), the receiver tree on `clk_out` and the logic's input pins on `clk_div`, `pd_late` and `overrun`. `run` comes through a `sg13g2_buf_1`. The core is parked for the first 41 ns, and `power_uw` is the mean supply power from 20 to 40 ns. It is then woken and parked four times. The wakes are at 1/8, 3/8, 5/8 and 7/8 of the clock period. The parks follow the first rising `clk_div` edge by 0.5, 3.25, 6.25 and 9 ns, so the first is at the controller's own timing.

`python3 -m narix.core_bench standby` counts runt pulses over the whole run after the first two reference periods, which hold the start from zero volts. A runt is a pulse between mid-swing crossings narrower than the limit below, or an excursion past a quarter of the swing that turns back before the far quarter.

| Net | Runt below |
|---|---|
| `clk_div`, `xcore.clk`, `xcore.clk_b` | 30% of the reference period |
| `xcore.xcells.xcella.ck`, `xcore.xcells.xcellb.ck` | 30% of the ring period, taken from the median `ck` period of the run |

The counter clocks use the ring period because a normal `ck` pulse is about 10% of the reference period.

| Figure | Row | Limit |
|---|---|---|
| `power_uw` | `power_standby` | 50 µW |
| `wake_runt_pulses` | `standby_wake` | 0 |

## Results

Whole core, schematic, typical corner. The standby bench of the `.ci/run` of 5a056c2 gave `power_uw` 10.73 µW and no runt pulse on any net. The pulse widths come from one run of `signoff sim signoff/narix.toml standby --corner typ` at commit cc55ee0, before the select bank (185 ns, 518 s of CPU), which gave 10.71 µW.

| Figure | Value |
|---|---|
| `power_uw` | 10.73 µW |
| `wake_runt_pulses` | 0 on every net |
| narrowest `clk_div` pulse (cc55ee0) | 7.89 ns |
| narrowest `clk`, `clk_b` pulse (cc55ee0) | 2.49 ns |
| narrowest counter clock pulse (cc55ee0) | 229 ps, as in free running |

Standby power was 9.75 µW with the old reset. A first version of the sleep flops clocked straight from `fe` raised it to 21.15 µW, which is why their clock is now stopped by `sleep`.

With `fe` loaded as a lane's data receiver (doc/notes/loop-input-path.md), the same run at commit 0e34be1 (`signoff sim signoff/narix.toml standby --corner typ`, schematic) gave `power_uw` 23.10 µW and no runt on any net. Standby power rose from 10.71 µW because the standby stage, the detector buffer's reference side and the sampler's clock keep switching with `fe`. The figure is within its 50 µW row, so these stages are not stopped in standby.
