# Controller tracking loop

`narix_ctrl` is clocked by `clk_div` and makes one tracking update on every edge, from the `pd_late` sample taken at that same edge. A late decision adds delay and an early one removes it. The codes and both thermometer words are registered together, so every select line and the count change at the same edge, also across a carry. The start-up search, the APB register block and standby are not built yet. They will drive the force and ratio inputs and the `state` register, which holds only the tracking state for now.

The RTL is split in three files:

| File | Contents |
|---|---|
| `rtl/narix_ctrl.sv` | reset and overrun synchronisers, state, code and select registers, `run` |
| `rtl/narix_track.sv` | step size, fine and coarse carries, end-code blocking |
| `rtl/narix_lock.sv` | `locked` and `lost_lock` |

## Tracking

The step starts at 1 fine LSB and doubles after every four moves in one direction (1, 2, 4, 8 LSB, then held at 8). A sign change makes that move a 1-LSB move and starts the count again. When fine would leave 0 to 31, coarse moves one step and fine is reloaded by `fine_per_coarse` the other way, so the total delay moves by exactly the step. Coarse carries into count in the same way with `coarse_per_count`. For a 1-LSB step the reload is `fine_per_coarse` − 1 lines (31 to 13 at the default ratio of 19).

An update is blocked, and the codes stay, when no carry can keep every code in range:

- count would leave 1 to 63 with the count active,
- coarse would leave 0 to 31 in bypass, where count stays 0 and never carries,
- the reloaded fine or coarse code would be out of range (a ratio of 0, or above 31).

We stop count at 1 rather than 0 because a cell with code 0 never matches while active. A blocked update also sets the step back to 1, so the codes can walk to the last code before stopping.

An overrun from the core passes a two-flop synchroniser and then counts as an early decision, because a cell that is still busy has too much delay.

`load_track` is level sensitive. While it is high the force codes are loaded every edge, the step history and the lock detector are cleared, and `invert` takes `force_invert`. Tracking starts on the first edge with `load_track` low. In bypass the count is held at 0.

## Lock detect

`locked` is asserted when the last 8 updates were not blocked, their 8 resulting delay codes lie within 4 LSB (highest minus lowest at most 4) and both decisions occurred among them. The detector keeps the last seven moves and rebuilds the codes relative to the newest one, so the triple product of the total delay is never formed.

`locked` is dropped by 32 consecutive decisions in one direction or by any blocked update. If it was asserted, `lost_lock` is set and stays set until reset. A load clears `locked` but not `lost_lock`.

## Reset and run

`rst_n` is asynchronous. Its release passes a two-flop synchroniser on `clk_div`, and the synchronised reset clears every other flop. After reset the codes are count 2, coarse 0 and fine 0.

`run` is set by reset, not after it. A low `run` parks the core, which stops div4 and so `clk_div`, and the reset release could then never be clocked through the synchroniser. Standby will clear `run` from its own park flop.

## Verification

`tests/rtl/run.sh` compiles and runs both testbenches in Icarus and the d_cosim check in ngspice. The tracking testbench closes the loop around a plant whose error is the total code minus a target, with a seeded dither of up to ±2 LSB on the PD compare.

| Case | What is checked |
|---|---|
| converge_from_below, converge_from_above | within 2 LSB and locked within 20 updates from 16 LSB away, lock held for 200 updates |
| step_doubling | steps 1, 1, 1, 1, 2, 2, 2, 2, 4, 4, 4, 4, 8, 8, 8, 8, 8 and back to 1 on a sign change |
| fine_coarse_carry_up, fine_coarse_carry_down | every update moves the total delay by exactly the step across carries, one coarse line toggles |
| one_lsb_carry_reload | fine 31 to 13 up, 0 to 18 down, at a ratio of 19 |
| coarse_count_carry | count carries up and down with coarse reloaded by `coarse_per_count`, 1 LSB per update |
| lost_lock_runaway | `locked` drops after 30 to 32 updates in one direction, `lost_lock` sticky |
| blocked_top_end, count_floor, bypass_ends | codes stop at the end codes, `locked` never asserted |
| pd_stuck_late | `locked` never asserted with `pd_late` stuck at 1 |
| overrun_removes_delay | delay removed while `overrun` is high, against a late PD |
| load_while_locked | a load drops `locked` and takes the force codes and `invert` |

Every update also checks that both select words are the thermometer codes of `coarse` and `fine`, that count is never 0 with the count active or non-zero in bypass, and that a step without a carry toggles as many fine lines as LSB moved.

| Result (Icarus 13.0) | Value |
|---|---|
| failed_cases | 0 |
| cases | 14 |
| reset_unknown_outputs | 0 |
| cosim_pin_order_errors (ngspice-45) | 0 |

The tracking testbench has no latency between the codes and the PD, unlike the core, where the code bank and the retiming flop add about one update. The lock window and the runaway limit have not been run against that latency yet.

## d_cosim wrapper

`benches/cosim/narix_ctrl_cosim.v` fixes the force codes, the ratios and `bypass_mode` by compile-time defines and holds `load_track` for four `clk_div` edges after `rst_n` rises. d_cosim lists every input port and then every output port in declaration order, one pin a bit, with the most significant bit of each vector first. The 73 output pins are `run`, `count[5:0]`, `invert`, `bypass`, `coarse_sel[31:0]`, `fine_sel[30:0]` and `locked`. `benches/cosim/cosim_check.sp` shows this on the nodes: the fine steps appear on `fine_sel[5]`, `[6]` and `[8]` at the expected edges, a fine to coarse carry drops `coarse_sel[2]`, and the preset count 3 shows on the last two count pins. With the fine pins reversed in the deck, six of its checks fail.

Note that `coarse_sel[31]` is never set, because the 5-bit coarse code reaches 31 and code c sets bits 0 to c − 1.
