# Clock monitor aliased at pclk near clk_div/2k

The first monitor sampled a heartbeat flop, which toggled on every `clk_div` edge, with two flops on `pclk`, and dropped `clock_alive` after 64 `pclk` cycles without a change. Sampling a square wave at a rate near its own frequency over an even number aliases, and when `pclk` is exactly `clk_div`/2 every sample sees the same level.

## What was seen

The register testbench run at three `pclk` frequencies against the RTL of commit f0f0d9a (200 MHz input, so `clk_div` at 50 MHz) failed at 33.3 MHz only the two cases of the snapshot wait states and the `presetn` reset, but at 25 MHz it failed seven cases (FORCE, load_track, TRACK, restart and the quiet-lock case among them) and then hung in the standby case until the bench's time limit. `clock_lost` was set after 64 cycles and held the sequencer in BLANK. The logic bench's new `lock_with_pclk_25` case against the same RTL had `locked` and `clock_alive` low on 1962 of its 2000 edges after the first lock.

## Fix

The monitor now sends a probe: `pclk` toggles it, two flops on `clk_div` return it, two flops on `pclk` bring it back, and the next toggle follows at once. The probe is a handshake, so it cannot alias at any ratio. No return within 128 `pclk` cycles drops `clock_alive`. The longest round trip is at the slowest `clk_div` (6.25 MHz, a 25 MHz input) and the fastest `pclk` (200 MHz): three `clk_div` periods and four `pclk` cycles when one synchroniser flop on each side resolves late, 100 cycles. `tb_cdc` measured 63 cycles there (the simulator has no late resolution).

A loss now takes 128 to 131 `pclk` cycles where it took 64, so the register testbench's clock-loss cases give the latency and the stop time in `pclk` cycles of the echo limit, in place of the 3 µs that suited the old watchdog at 33.3 MHz. The cases at 25 MHz and 24.94 MHz, the sweep and the logic bench case all pass with the echo monitor.
