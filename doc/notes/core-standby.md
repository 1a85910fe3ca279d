# Core standby: park and wake

The controller parks the core by clearing `run` and wakes it by setting `run` again. The codes stay in the logic, so nothing in the core needs to be kept across standby.

## Failure found: park cut a count and clk_div

The core used to reset the cells and div4 straight from `park`, the inverse of `run`. A partial core deck (receiver, bank, cells, window, combiner, div4) parked and woken four times at typical showed:

- cell A was reset 0.64 ns before the end of its count at the second park, so that count never gave `done`;
- `clk_div` fell 0.44 ns after `park` rose, while it was high. The controller clears `run` one flop delay after a rising `clk_div` edge, so at its own timing the old reset would leave a `clk_div` high pulse of well under 30% of the period. This is inferred from the delays and was not simulated with the old reset.

We moved the reset behind the gate with two flops on the falling `fe` edge (Park sequence below). The partial deck with the fix, run with the schedule of the standby bench, gave no runt on any of the nets below, every count of both cells ran its full 1.92 ns, and `clk_div` stayed high for 7.85 ns or more at every park.

## Park sequence

1. `run` falls. The receiver's gate latch follows `run` only while its clock `ref` is low, so the gate closes with `clk` low and `clk_b` high and never cuts a receiver pulse. The falling `ref` edge that closes the gate still raises `clk_b`, so cell B starts one last count, which ends the last `clk_out` period.
2. Two `sg13g2_dfrbpq_1` flops clocked on the falling edge of `settle_ref` (`fe` through the detector buffer) carry `park` to `sleep`. `sleep` rises on the second falling `fe` edge after `run` falls, at least one reference period after the gate closed.
3. `sleep` resets both cells, div4 and the overrun window. Cell B's last count has ended by then, and `clk` has stopped, so no ring and no `clk_div` pulse is cut. `clk_div` ends low and `clk_div_b` high.
4. `sleep` stops the sampler and settle stages of both detector buffer halves. `fe` is low when it rises, so `pd_clk` and `settle_ref` stay low, and `pd_fb` goes low.

In standby only the front end, the first inverter of the detector buffer's reference half and the receiver's standby stage follow the input. That inverter is the stand-in for a lane's data receiver, so `fe` keeps exactly the load it has while the core runs (doc/notes/loop-input-path.md), and the standby stage gives the gate latch the clock it needs to take `run` at a wake. The sampler rests with its clock low, the one state in which none of its nodes floats to mid-rail (doc/notes/standby-power-top-rate.md).

## Wake sequence

1. `run` rises and clears both flops through their resets. `sleep` falls three gate delays after `run`, through the NAND2 with `park`, so the resets are gone before the gate can pass an edge.
2. The gate latch takes the new `run` while `ref` is low, and the gate opens on the next rising `ref` edge, so the first `clk` pulse is whole.
3. div4 leaves reset on its first `clk` edge, and `clk_div` first rises on the third.

| Net of `narix_core` | Parked | Use |
|---|---|---|
| `run` | low | from the controller |
| `park` | high | at once, clocks into the sleep flops |
| `sleep` | high | two falling `fe` edges after `run` falls, low at once on wake |
| `pd_clk`, `pd_fb`, `settle_ref` | low | held by `sleep` |
| `clk`, `clk_b` | low, high | gated receiver outputs |
| `clk_div`, `clk_div_b` | low, high | div4 in reset |

## Bench

Two benches run the whole core at typical with the receiver tree on `clk_out` and the logic's input pins on `clk_div`, `pd_late` and `overrun`, and `run` through an `sg13g2_buf_1`.

benches/standby_wake.sp, the wake test, runs at 200 MHz with codes near lock (count 2, coarse 10, fine 16). The core is parked for the first 41 ns, and `power_cold_uw` is the mean supply power from 20 to 40 ns, parked from power-up. It is then woken and parked four times. The wakes are at 1/8, 3/8, 5/8 and 7/8 of the clock period. The parks follow the first rising `clk_div` edge by 0.5, 3.25, 6.25 and 9 ns, so the first is at the controller's own timing.

benches/standby.sp runs three park cases from power-up with lock codes at each end and the middle of the input range, which park at a `clk_div` edge through a kit flop on `clk_div`, as the controller's park flop clears `run`. Each prints its power, averaged from 6 ns after `sleep` rises over a whole number of input periods, and `power_uw` is the worst of the three. Each also checks that the select bank and the code bank hold its codes when `run` falls, and `power_uw` is not printed if one does not.

| Case | Input | Codes | Parks at | Power window |
|---|---|---|---|---|
| `400` | 400 MHz | bypass, coarse 3, fine 0 | second `clk_div` edge | 10 ns, four periods |
| `200` | 200 MHz | count 2, coarse 10, fine 16 | first `clk_div` edge | 10 ns, two periods |
| `50` | 50 MHz | count 13, `invert`, coarse 8, fine 16 | first `clk_div` edge | 20 ns, one period |

The 50 MHz codes lie 24 ps from the lock that the model's committed typical parameters give, with coarse in the range the search leaves.

`python3 -m narix.core_bench standby` counts runt pulses over the whole run after the first two reference periods, which hold the start from zero volts. A runt is a pulse between mid-swing crossings narrower than the limit below, or an excursion past a quarter of the swing that turns back before the far quarter.

| Net | Runt below |
|---|---|
| `clk_div`, `xcore.clk`, `xcore.clk_b` | 30% of the reference period |
| `xcore.xcells.xcella.ck`, `xcore.xcells.xcellb.ck` | 30% of the ring period, taken from the median `ck` period of the run |

The counter clocks use the ring period because a normal `ck` pulse is about 10% of the reference period.

| Figure | Row | Limit |
|---|---|---|
| `power_uw`, the worst park case | `power_standby` | 50 µW |
| `wake_runt_pulses` | `standby_wake` | 0 |

## Results

Whole core, schematic with the extracted fine line, typical corner: `signoff sim signoff/narix.toml standby --corner typ`
and the same for `standby_wake`, on commit acfbd79.

| Figure | Value |
|---|---|
| `power_400_uw`, parked after running at 400 MHz in bypass | 27.1 µW |
| `power_200_uw`, parked after running at 200 MHz | 13.7 µW |
| `power_50_uw`, parked after running at 50 MHz | 4.1 µW |
| `power_uw`, the worst of the three | 27.1 µW |
| `codes_missed_400`, `_200`, `_50` | 0 |
| `power_cold_uw`, parked from power-up at 200 MHz | 11.5 µW |
| `wake_runt_pulses` | 0 on every net |

What is left in standby is the front end charging `fe`, the detector buffer's first inverter charging `fe_n` and
the receiver's standby stage, all at the input rate (12.2, about 10 and 4.9 µW at 400 MHz with those stages on
supplies of their own), and well under 1 µW of leakage. The sleep flops take their
clock through a NOR2 with `sleep`, because a first version clocked straight from `fe` kept them switching in
standby.
