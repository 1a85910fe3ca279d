# clk_out period pattern at the clk_div rate

With the codes held, every rising `clk_out` edge should come one reference period after the last. In the core on transistors at typical (200 MHz, count 2) the periods instead repeated a four-cycle pattern of about ±8 ps, locked to `clk_div`. Its cause was div4, whose three TSPC flops were clocked straight from the receiver's `clk`, the same net that starts ccdc A.

## Cause

The clock pin of a TSPC flop is the gates of four clocked devices, and how much charge they take on an edge depends on the voltages on their sources and drains, that is, on the flop's state. The twisted ring steps through four states, so `clk` saw four different loads in turn. With the single nx_rx_driver stage on `clk`, the 20 to 80% rise time of `clk` took the values 122, 135, 126 and 113 ps. ccdc A starts on that edge, and its start flop is slower on a slower edge, so both the arrival of `clk` and the cell's own delay moved with the ring state. With `invert` low the rising `clk_out` edge comes from ccdc A, so the pattern reached the output.

`clk_b` carries no div4 load, and ccdc B and the falling `clk_out` edge showed no pattern. The supplies in the harness are ideal sources on the core's `vdd`, so these runs have no supply path between blocks.

## Fix

div4 now clocks its flops from its own buffer, an nx_inv_1 followed by an nx_inv_2. `clk` sees one nx_inv_1 whatever the ring state, which is also the load that the rx_buffer testbench gives div4. The rise time of `clk` is now 64 ps on every cycle, and div4 still divides with a 50.1 to 50.2% duty at 400 MHz and releases reset correctly at typical, slow and fast (div4 testbench).

## Runs

Every run is the schematic at typical, with the codes held at count 2, invert 0, coarse 10 and fine 16, a 20 ps maximum step and 16 periods from 35 ns. The testbench is benches/clk_pattern.sp (`signoff sim signoff/narix.toml clk_pattern --corner typ`). The diagnostic run was a copy of that deck outside the project, with div4 clocked from a second nx_rx_driver on `gate_n` while the bank strobe and code lines ran as before.

| Run | Period pattern (ps) | period_pattern_pp_ps | dj_pp_ps | `clk` 20-80% rise (ps) | Duty (%) | Mean skew (ps) |
|---|---|---|---|---|---|---|
| div4 on `clk`, first cut of the core | +3.7, +10.5, -8.6, -5.7 | 19.1 | 19.2 | 113 to 135 | 48.9 | -50 |
| div4 on its own receiver driver, diagnostic copy | within ±0.1 | 0.18 | 0.21 | | 50.4 | -107 |
| div4 on `clk`, current core | +8.7, -7.1, -5.7, +4.1 | 15.9 | 16.3 | 113 to 135 | 48.9 | -285 |
| div4 with its clock buffer, current core | within ±0.02 | 0.02 | 0.04 | 64 | 50.1 | -343 |

The current core has the overrun window and the faster ccdc, which is why its mean skew differs from the first cut. In the current core without the buffer, the pattern was split between the `clk` arrival (4.3 ps peak to peak) and the ccdc A delay (8.9 ps), with ccdc B within 0.7 ps. The edge positions, read as fb against fe, moved by 12.4 ps peak to peak.

The buffer also makes the rising `clk_out` edge 58 ps earlier at the same codes (`fe` to `clk` 141 to 108 ps, ccdc A 1860 to 1836 ps). The controller tracks that out, and the output duty cycle comes closer to 50%.

## Deterministic jitter

With the buffer, the period pattern at the `clk_div` rate is 0.02 ps peak to peak and the period spread over the window is 0.04 ps, which is at the level of the simulator's time step control. The bank strobe and the code lines add nothing measurable. These figures are from a noiseless schematic run and hold no random jitter.
