# Duty bench of the cycle-controlled unit

The `duty` bench (benches/duty.sp) holds the signal path of the core from the pad to `clk_out` on transistors, with the codes held still. A 50% clock with 100 ps edges comes from a 50 ohm source into the 200 fF of the pad, as in the loop harness. The receiver feeds both ccdc cells, the edge combiner, the coarse and fine lines and the output driver, which drives the first level of the receiver tree and the tree replica. The count, `invert` and `bypass` levels are static sources that reach the cells and the combiner through the code bank, which takes them on one strobe edge while the cells are still in reset. The line selects are tied to the supply or to ground. The inputs of the overrun window, the bbpd clock and data inputs and the div4 clock input are placed as the gates that load those nets in the core.

| Run | Input | count | invert | coarse | fine | Simulated |
|---|---|---|---|---|---|---|
| 200 MHz | 5 ns period | 2 | 0 | 10 | 14 | 29 ns |
| 50 MHz | 20 ns period | 12 | 1 | 10 | 14 | 87 ns |

Count 2 with coarse and fine near the middle of their range is held at 200 MHz at every corner. The loop bench locks at count 2 at slow, 3 at typical and 8 at fast (its held-code runs in `signoff sim signoff/narix.toml loop --corner typ,slow,fast --samples 0`), so at typical and fast the 200 MHz run counts fewer ring cycles than the lock; the cell part grows with the count, and the 50 MHz run at count 12 is the bench's case for a long count. Count 12 at 50 MHz keeps the cell delay between 4.6 ns (fast) and 9.4 ns (slow), well inside the period.

## Measurement

The duty cycle is read at vdd/2 on `clk_out` over the last whole period of each run, from a rising edge to the next rising edge. Each run ends as soon as that period is complete at the slow corner. At 200 MHz the period is the output of the fourth and fifth receiver cycles (`input_cycle_200` is 3). At 50 MHz it is the third whole output period, from the third and fourth falling receiver edges.

The first output periods after the start are not settled everywhere. In a copy of the 200 MHz run at 100 MHz, slow, count 4, the period that held the start was 15.61 ns long with a duty of 68.0%, and the periods from the second receiver cycle on were 10.000 ns and 50.1% (doc/notes/duty-settled-period.md). The bench therefore gives a duty only from a settled period: the measured period (`period_F_ns`) and the one before it (`period_before_F_ns`) must each lie within 0.2% of the input period, which is 10 ps at 200 MHz and 40 ps at 50 MHz. Otherwise the run prints no `duty_F_pct` and echoes the reason, so the row fails with no value. In the typical run and the 100 MHz copy both periods came out within 0.1 ps of the input period.

The combiner latch can come up set under `uic` (it did at typical and not at slow). With `invert` 0 the first rise from cell A is then lost. The 50 MHz run therefore uses `invert` 1, whose rise comes from cell B.

The bench also splits the high time less half a period into four parts that add up exactly. Each `clk_out` edge is traced back through `ccdu_out` and the `done` pulse of its cell to the `clk` or `clk_b` edge that started it.

| Figure | Part of the high time |
|---|---|
| `rx_F_ps` | receiver: spacing of the two receiver edges less half a period |
| `cells_F_ps` | delay of the cell that ends the pulse less that of the cell that starts it |
| `combiner_F_ps` | combiner set path against reset path |
| `lines_F_ps` | coarse line, fine line and output driver, rise against fall |

F is 200 or 50. `cell_F_ns`, `latency_F_ns` and `input_cycle_F` give the cell delay, the delay from the receiver edge to `clk_out` and the receiver cycle of the measured rise.

## Results

The bench with the later periods has been run at typical only, on the schematic netlists (no layout), with `signoff sim signoff/narix.toml duty --corner typ --samples 0` at commit e82344f.

| Run | duty_F_pct | period_F_ns | period_before_F_ns | input_cycle_F | rx | cells | combiner | lines |
|---|---|---|---|---|---|---|---|---|
| typ, 200 MHz | 50.16 | 4.99998 | 4.99997 | 3 | 22.3 | -13.8 | -3.4 | 2.6 |
| typ, 50 MHz | 49.94 | 19.99997 | 19.99996 | 2 | -22.3 | 13.8 | -5.9 | 2.6 |

These match the recorded CI run of commit 5a056c2 at typical, which read 50.16% over the second whole period at 200 MHz and 49.94% over the first at 50 MHz, so at typical the earlier periods were already settled.

The table below is from the earlier bench, which ran for 19 and 47 ns and read the second whole output period at 200 MHz and the first at 50 MHz, with no check of the period. Its figures are from the schematic netlists (no layout), run with `signoff sim signoff/narix.toml duty --corner CORNER --samples 0` for the corners and `--corner typ --samples 10` for the mismatch samples. The parts are in ps. The slow and fast corners and the mismatch samples have not been rerun with the later periods.

| Run | duty_200_pct | rx | cells | combiner | lines | duty_50_pct | rx | cells | combiner | lines |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 50.04 | 22.3 | -13.4 | -2.5 | -4.1 | 49.92 | -22.3 | 12.7 | -2.4 | -4.1 |
| slow | 50.17 | 32.3 | -17.6 | 0.7 | -7.0 | 49.88 | -32.2 | 16.2 | -2.1 | -6.4 |
| fast | 50.06 | 12.5 | -7.5 | -2.3 | 0.4 | 49.97 | -12.6 | 8.2 | -2.0 | -0.3 |
| typ sample 1 | 49.49 | 18.6 | -37.3 | -6.8 | -0.1 | 50.40 | -18.5 | 108.1 | -5.9 | -3.2 |
| typ sample 2 | 49.63 | 19.5 | -30.1 | -1.6 | -6.0 | 50.23 | -19.4 | 74.6 | -4.0 | -6.0 |
| typ sample 3 | 50.44 | 26.9 | -6.7 | -8.8 | 10.7 | 49.87 | -26.9 | -0.6 | -7.7 | 10.0 |
| typ sample 4 | 50.63 | 18.4 | -4.5 | -0.6 | 18.4 | 49.97 | -18.3 | -8.2 | 1.4 | 18.7 |
| typ sample 5 | 49.88 | 24.9 | 0.0 | -8.4 | -22.6 | 49.59 | -24.9 | -24.1 | -8.7 | -23.3 |
| typ sample 6 | 50.34 | 19.1 | -19.6 | -3.7 | 21.5 | 50.22 | -19.0 | 46.5 | -4.2 | 21.4 |
| typ sample 7 | 49.70 | 24.1 | -16.8 | -7.9 | -14.5 | 49.93 | -24.1 | 34.6 | -9.6 | -15.5 |
| typ sample 8 | 51.09 | 35.0 | 23.5 | 0.3 | -4.3 | 49.16 | -35.0 | -129.6 | 0.2 | -3.2 |
| typ sample 9 | 49.69 | 17.7 | -10.5 | -7.1 | -15.7 | 49.91 | -17.6 | 20.9 | -7.1 | -14.7 |
| typ sample 10 | 50.50 | 16.6 | -1.3 | -7.9 | 17.9 | 50.05 | -16.5 | 18.2 | -10.6 | 18.3 |

The rows hold 47 to 53% and the stretch rows 48.5 to 51.5%, and every run above meets both. The worst mismatch sample is sample 8 at both frequencies, with 51.09% at 200 MHz and 49.16% at 50 MHz.

- The receiver part is the largest at the corners. The rx_buffer bench gave under 2 ps between `clk` and `clk_b` from `fe` with its earlier stand-in loads (5.3 ps at typical and 11.0 ps at slow with the core's loads, doc/notes/rx-clock-skew.md), so almost all of it is the duty error of `fe` itself, made in the front end with the 100 ps edges at the pad. It changes sign with `invert`, because the pulse then starts on the other receiver edge.
- With no mismatch, cell B gives `done` 8 to 18 ps sooner after its trigger than cell A. The skew is about the same at count 2 and count 12, so it lies in the start of the cell and not in the ring. It partly cancels the receiver part in both runs.
- In the mismatch samples the cell part grows with the count, from -37 to 23 ps at count 2 to -130 to 108 ps at count 12, because each ring period adds its own mismatch.
- The lines part spreads over about ±23 ps between samples at both frequencies and is the same at both, as it should be for a fixed code.
- The combiner part stays within 11 ps.

The transistor loop runs at typical, slow and fast gave 49.0, 51.2 and 49.3% on `clk_out`. Those runs have the controller stepping the codes during the window, which this bench does not, and the two were not compared edge by edge.

## Run time

The wall time of each duty run in CI with the earlier 19 and 47 ns runs is in doc/notes/ci-time.md. The later periods lengthen the simulated time from 66 to 116 ns, and the typical run above took 6.2 minutes of wall time on a shared machine.
