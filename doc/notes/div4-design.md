# div4: TSPC divide-by-4

Two reset TSPC flops (`nx_tspc_dffr`) form a twisted ring (`q1` from `q2_n`, `q2` from `q1`), which divides the distributed receiver clock by four with a 50% duty cycle. The flops clock on their own buffer (an inv_1 and an inv_2), so `clk` sees one fixed inverter load. Clocked straight from `clk`, the state-dependent clock load of the flops moved the edge that starts ccdc A in a four-cycle pattern (see clk-div-pattern.md). `clk_div` is `q2` through an inv_2 and an inv_4, and `clk_div_b` is its complement through one more inv_2 and inv_4. The rising edge of `clk_div_b` comes two input cycles after the rising edge of `clk_div` and strobes the code bank.

| Port | Dir | Function |
|---|---|---|
| `clk` | in | distributed receiver clock, 25 to 400 MHz |
| `rst` | in | static reset, high in standby |
| `clk_div` | out | logic clock, one sg13g2_buf_4 input and 2.8 fF |
| `clk_div_b` | out | strobe of the code bank (eight flop clocks) and the overrun window, 14.4 fF |
| `vdd`, `vss` | supply | |

## Reset

Reset is asserted at once and released synchronously. A third `nx_tspc_dffr` with its input tied high is cleared by `rst` and sets on the first rising `clk` edge after release, and its inverted output resets the ring. The ring therefore starts counting on the second edge and `clk_div` first rises on the third, more than two input periods after `rst` falls.

In reset every dynamic node is driven:

- `y` is pulled low by an n device while a series p device cuts its precharge, so there is no contention.
- `qn` follows `y` through the static stage 3 pull-up and is held by the keeper.
- a p device across the clocked p device of stage 1 makes `x` a plain inverter of `d`, with the clock stopped high or low.

So `clk_div` is low and `clk_div_b` high for as long as `rst` is high, with the clock running or stopped.

## Low frequencies

At 25 MHz the clock is high for 20 ns. The keeper on `qn` (0.15/0.5 um) holds the output stage, and the slow corner at 125 C still divides correctly. The `y` node is left dynamic during the high phase, which is well within its retention at these rates.

## Results

Run with `signoff sim signoff/narix.toml div4 --corner CORNER --samples 0` (commit af61df5, schematic). The clock comes from a pulse source through an nx_inv_4 and `rst` through an nx_inv_1. `clk_div_b` drives a real code bank and overrun window, as in the core.

| Corner | period_400 (ns) | duty_400 (%) | period_50 (ns) | duty_50 (%) | period_25 (ns) | reset_ok |
|---|---|---|---|---|---|---|
| typ | 10.00 | 50.14 | 80.00 | 50.02 | 160.0 | 1 |
| slow | 10.00 | 50.14 | 80.00 | 50.02 | 160.0 | 1 |
| fast | 10.00 | 50.08 | 80.00 | 50.01 | 160.0 | 1 |

## Limits

- The reset synchroniser is a single flop. If `rst` falls within a few picoseconds of a rising `clk` edge, the release can take one more cycle. In the core the gate opens only while the input is low, after `rst` has settled, so this case does not arise there.
