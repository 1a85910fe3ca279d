# Narix controller

`narix_ctrl` finds and holds the delay codes of the Narix core. Its sequencer (`narix_seq`) runs on `clk_div`, the reference over 4, and its register block (`narix_regs`) runs on a gated branch of the APB clock `pclk`. `clk_div` stops in standby and whenever the input clock is missing, so nothing on the APB side may depend on it to make progress, and the sequencer must come back to life from levels set on `pclk` alone.

`pclk` may run at any frequency from 10 to 200 MHz, with no relation to `clk_div`. The flow times it at 200 MHz.

| File | Module | Clock |
|---|---|---|
| `rtl/narix_ctrl.sv` | top, wiring only | both |
| `rtl/narix_seq.sv` | reset, park and clock-return flops, start-up, search, code registers | `clk_div` |
| `rtl/narix_track.sv` | tracking step, fine and coarse carry, end-code block | `clk_div` |
| `rtl/narix_lock.sv` | `locked` window and run-away detect | `clk_div` |
| `rtl/narix_decision.sv` | last 2:1 selection by the PD decision before the `clk_div` flops | `clk_div` |
| `rtl/narix_report.sv` | snapshot request, capture and event gathering | both |
| `rtl/narix_regs.sv` | APB decode, registers, channel bookkeeping, `pready`, register clock enable | gated `pclk` |
| `rtl/narix_clock_monitor.sv` | `clock_alive` from the echo of a probe | both |
| `rtl/narix_clock_gate.sv` | latch clock gate (the kit's `sg13g2_lgcp_1` in synthesis) | either |
| `rtl/narix_sync.sv` | two-flop synchroniser | either |
| `rtl/narix_handshake.sv` | toggle handshake for one multi-bit word | both |

## Ports

| Port | Dir | Width | Use |
|---|---|---|---|
| `clk_div` | in | 1 | reference/4 from the core |
| `rst_n` | in | 1 | asynchronous reset, released on `clk_div` through two flops |
| `pd_late` | in | 1 | retimed PD decision, 1 when more delay is needed |
| `overrun` | in | 1 | OR of both cells' overruns, windowed on `clk_div` |
| `run` | out | 1 | low parks the core |
| `count` | out | 6 | count code, 0 in bypass |
| `invert` | out | 1 | edge combiner inversion |
| `bypass` | out | 1 | count path bypassed |
| `coarse_sel` | out | 32 | thermometer, `coarse_sel[i] = (i < coarse)`, with one word between for a move of several cells |
| `fine_sel` | out | 31 | thermometer, `fine_sel[i] = (i < fine)` |
| `sel_ready` | out | 1 | toggles at every `clk_div` edge, as the select word is registered; low in reset. The select bank loads a word only after a toggle has passed two flops on its own load pulses |
| `locked` | out | 1 | lock flag for the lanes |
| `pclk`, `presetn` | in | 1 | APB clock and asynchronous reset |
| `psel`, `penable`, `pwrite` | in | 1 | APB |
| `paddr` | in | 5 | byte address |
| `pwdata` | in | 32 | |
| `prdata` | out | 32 | from a flop, valid while `pready` is high in the access phase of a read |
| `pready` | out | 1 | low for one cycle of every read, and while a FORCE or TRACK write waits for its acknowledge or a STATUS, CODES or TRACK read waits for its snapshot |

`pd_late` and `overrun` are taken at the `clk_div` edge without a synchroniser, because both are retimed in the core on the reference clock that `clk_div` is divided from.

## Decision path

`pd_late` and `overrun` change on the falling front-end edge, so at 400 MHz and the slow corner a decision has about 2 ns before the `clk_div` flops capture it. The sequencer, tracking and lock detect therefore build every next state twice, once for each value of `late = pd_late && !overrun`, from registered values only, and `late` picks one of the two just before the flops. The selection is made of the kit's `sg13g2_mux2_1` in synthesis (`narix_decision`), because ABC otherwise folds `late` back into the candidate cones. The path from either input to a flop is then an AND gate and a multiplexer, and the flow can buffer `late` as a tree. `pd_late` is never registered first, because one more update of loop latency doubles the dither and two turn the step doubling into a limit cycle.

The price is area: the two candidate cones take the mapped `narix_ctrl` from 3,035 to 4,103 cells (doc/notes/logic-depth.md).

## States

| Code | State | Meaning |
|---|---|---|
| 0 | RESET | first edge after the reset release |
| 1 | GUARD | guard preset, `invert` choice |
| 2 | COUNT | count search |
| 3 | COARSE | coarse searches at c−1 and c−2 |
| 4 | FINE | fine searches at two coarse codes |
| 5 | TRACK | tracking, lock detect |
| 6 | PARK | standby or a failed search, `run` low |
| 7 | BLANK | 16 reference cycles after wake or clock return |
| 8 | OVERRIDE | codes from FORCE |

The sequencer takes these, highest first, at every edge: a lost clock (BLANK, codes kept), standby (PARK), override (OVERRIDE, FORCE codes), load_track (TRACK from FORCE), restart or a change of the bypass bit (new search), and then the state's own step.

In reset the outputs are neutral: `bypass` 1 and every code 0, so both cells idle and no overrun can be made before the mode is known. The reset synchroniser of the sequencer has the same two flops on `rst_n` as the mode synchroniser in `narix_ctrl`, so the RESET state already sees the synchronised CTRL.bypass, and the guard preset goes out in that mode from its first edge. `overrun` is not passed on to the sticky STATUS bit in the RESET state. The `bypass` output moves only where the guard preset or the FORCE codes are loaded. A change of CTRL.bypass under a lock first spends one edge in BLANK, so `locked` is low at least one edge before `count` and `bypass` move.

## Search

Every search step moves the codes at one edge and decides at the second edge after it, from the `pd_late` and `overrun` sampled there, which is 8 reference cycles after the move. The core needs 6. A coarse move of several cells goes out as two select words on consecutive edges (thermometer of the higher code with the lower code's bit cleared, then the new thermometer), so the old or new turning cell turns while the section between is opened or idled, and the decision waits one more edge for the second word (doc/notes/coarse-multi-move.md). An overrun counts as an early decision (too much delay) everywhere.

- **Guard.** Codes go to count 2, coarse 0 and fine 0 (in bypass count 0 and coarse 3) with `invert` 0 and are held for 4 edges (16 reference cycles). The PD is read with `invert` 0, then with `invert` 1 two edges later, and the setting that read late is kept. When both read alike the guard is raised by two coarse steps and both are tested again. If they still agree, `cal_fail` is set and the controller parks.
- **Count.** With the count active, the code above the guard doubles (3, 4, 6, 10, 18, 34, then 63) until a code reads early, and the bracket between the last late and the first early code is then bisected. The first early count is c. A count of 63 that still reads late gives c = 64.
- **Coarse.** A bisection of 0 to 31 at count c−1 gives the last late coarse code L1, and a second at count c−2 gives L2. L2 − L1 is `coarse_per_count`, kept only when neither search topped out. In bypass one search runs, bisecting from the guard code up, because codes below the guard can lie outside the half period where the PD is monotonic.
- **Fine.** A bisection of 0 to 31 at coarse L2 gives F1, and a second at L2 − 1 gives F2. F2 − F1 is `fine_per_coarse`, kept when neither topped out. The pair whose fine code is nearer the middle of the range is kept. At L2 = 0 only the first search runs.
- **Top out.** A coarse search that ends with the PD late at 31 goes on to the fine searches at coarse 31 and 30. If fine then also ends late at 31, `cal_fail` is set and the controller parks.

The lock keeps count c−2, which is at least 1 because the guard count 2 read late. In `tests/rtl/tb_search.sv` the worst cold lock over 16 input phases is 344 reference cycles at 50 MHz and 212 in bypass at 400 MHz, against the 512 allowed (commit 62836ba, `bash tests/rtl/run.sh`, RTL simulation).

The coarse sequence is built from registers rather than from the selects themselves: the turning cell of the word in force, the top of the opened section and a flag that the word is a thermometer code. Every thermometer is a per-bit compare of its code. The bracket, bisection and learning registers (37 flops after synthesis) sit on a branch of `clk_div` gated by `narix_clock_gate`, which is open in every state that can search or start one and closed while tracking and parked.

## Clock gates

While tracking, most of the sequencer's registers hold still, so they sit on branches of `clk_div` gated by `narix_clock_gate`. The settings (count, `invert`, `bypass`, the learned ratios and a few flags) are clocked only outside tracking or when a TRACK word arrives. The state and coarse code registers and `coarse_sel` are clocked outside tracking and while the fine code is within one step of an end, where a carry or a block can happen (the state group also while a run-away is possible). `fine_sel` is split into four groups of 8 bits, each clocked while the fine code is within the present step and one LSB of it. The FORCE word on `clk_div` is clocked only at the edge it arrives. Every enable comes from registered values, because `pd_late` arrives too late to set up a gate, so the decision multiplexer still sits in front of every flop. The lock detect and step registers change at almost every update and stay on `clk_div`. In tracking about 100 of the 291 `clk_div` flops are clocked at an edge, against 218 before (doc/notes/clk-div-gating.md).

## Tracking and lock

Tracking moves fine by one step per edge from that edge's `pd_late`. The step starts at 1 LSB and doubles after four moves one way, up to 8 LSB, and returns to 1 on a sign change or after a load. When fine would leave 0 to 31, coarse moves one step and fine is reloaded by `fine_per_coarse` the other way, so the delay moves by exactly the step. Tracking never carries into count. When coarse would leave 0 to 31 the update is blocked, the codes stay, `locked` drops and `lost_lock` is raised. With `auto_relock` set a blocked update, or a lock lost by run-away, starts a new search, which may choose the other `invert`. A lost lock always passes one edge in BLANK first, so `locked` is low before count moves and no tracking decision reaches the guard codes in the same cycle.

A tracking carry changes one bit of the registered `coarse_sel`: the select of the turning cell is set on the way up, and the one below it is cleared on the way down, each found from the neighbouring bits. After a load of several cells the first tracking update waits one edge for the second select word.

Lock detect keeps the seven codes before the present one as positions relative to it, 4 bits each. A position further than 4 LSB is kept as far and stays so until it leaves the history. An update shifts the positions by the step of its decision (a blocked update clears the count of valid updates, and every position is replaced before the window counts again), and `locked` is decided at the next update from a three-rank min and max tree over the registered positions and the present code. `locked` is asserted when the last 8 updates were not blocked, their codes lie within 4 LSB and both PD decisions occurred among them. It drops after 32 updates one way or on a blocked update, in both cases at the update itself. Deciding one update later costs one `clk_div` period of lock time: in `tb_track.sv` the convergence cases lock at update 17 and 20, against 16 and 19 before.

## Standby and clock loss

CTRL.standby is a request. Two flops on `clk_div` synchronise it, the sequencer enters PARK and drops `locked` at the next edge, and the park flop clears `run` one edge later. The core then stops `clk_div`. Clearing standby clears both synchroniser flops and the park flop asynchronously, so `run` rises at once and `clk_div` returns. The park flop can set again only through the synchroniser, which is the synchronised release. After 4 edges of BLANK the controller tracks from its kept codes without a search. A park that interrupted a search restarts it instead.

A failed search parks through a second flop, which is cleared asynchronously while a restart or load_track command waits to cross or override is set, so a command written while `clk_div` is stopped wakes the core.

The clock monitor on `pclk` sends a probe level through two flops on `clk_div` and back through two flops on `pclk`. When the probe returns, it is toggled again at once, so a probe is always in flight while `clk_div` runs. No return within 128 `pclk` cycles drops `clock_alive`. The slowest `clk_div` (6.25 MHz, from a 25 MHz input) returns the probe within three of its periods and four `pclk` cycles, counting one late-resolving synchroniser flop on each side, which is 100 cycles at the fastest `pclk` (200 MHz). A lost clock is therefore reported between 128 and 131 `pclk` cycles after the last `clk_div` edge (12.8 µs at 10 MHz). The probe is a handshake, so no ratio of `pclk` to `clk_div` can alias it (doc/notes/clock-monitor-echo.md).

A stop outside standby and park sets `clock_lost`, and a stop under a lock sets `lost_lock`. `clock_lost` clears two flops on `clk_div` asynchronously, which gate `locked` low at once, and their release on the returning clock puts the sequencer into BLANK for 4 edges, after which it tracks (and qualifies lock again) or, with `auto_relock`, searches.

## Crossings

| Signal | Direction | Method |
|---|---|---|
| standby | `pclk` to `clk_div` | asynchronous clear, synchronised release |
| bypass, auto_relock, override | `pclk` to `clk_div` | two-flop synchroniser |
| restart, load_track | `pclk` to `clk_div` | toggle handshake (2 bits), taken from the hold at arrival |
| FORCE | `pclk` to `clk_div` | toggle handshake (17 bits) into a register |
| TRACK | `pclk` to `clk_div` | toggle handshake (12 bits), taken from the hold at arrival |
| clock_lost | `pclk` to `clk_div` | asynchronous clear, synchronised release |
| clock_alive | `pclk` to `clk_div` | asynchronous clear of the capture enable, synchronised release |
| locked, run, cal_fail | `clk_div` to `pclk` | two-flop synchroniser |
| state, codes, ratios, events | `clk_div` to `pclk` | snapshot on request, read in place |
| probe | `pclk` to `clk_div` and back | two-flop synchroniser each way |
| rst_n | to `pclk` | reset synchroniser |

A handshake holds its word in a source register that changes only while the channel is idle, so the destination reads it after the request has passed two flops. The sequencer takes a command and the TRACK ratios from the hold at the edge of arrival, and FORCE goes into a register on `clk_div` because override reads it at every edge. Both ends of every channel, the snapshot request and the clock monitor are reset by `rst_n`, which reaches `pclk` through a reset synchroniser. `presetn` resets only the register contents, so a reset of `presetn` alone leaves every toggle in step with its `clk_div` end and the learned ratios stay (doc/notes/presetn-track-ratios.md).

The snapshot crosses only when STATUS, CODES or TRACK is read. The read toggles a request at the end of its setup cycle (or in the first cycle that the register clock reaches, doc/notes/snapshot-read-setup-edge.md), `clk_div` captures state, codes, ratios and the events gathered since the last capture into one register behind its own clock gate, and returns the toggle. `pclk` reads that register in place once the toggle is back, because it cannot change before the next request, and holds `pready` low until then (about two `clk_div` periods and three `pclk` cycles). With `clk_div` stopped the read does not wait and returns the held snapshot. A request left in flight when the clock stopped cannot be captured under a read of the held copy, because the monitor's `clock_alive` clears the capture enable asynchronously and it is set again only two `clk_div` edges after `clock_alive` returns, when reads wait again. While the sequencer is parked (standby, or a failed search with no command waiting) the register block reads the sequencer's own registers in place, since they cannot change before the register block releases the park, so CODES reads the retained codes (doc/notes/codes-in-standby.md).

The hold to destination paths, the paths from the snapshot register and the parked sequencer registers to `prdata`, every synchroniser input and the asynchronous clears that cross from `pclk` (`clock_lost`, `clock_alive`) are false paths for timing.

Every read takes one wait state. The read mux is registered into `prdata` at the edge that ends the last waiting cycle, and `pready` rises in the next cycle, so the bus sees only that flop and the output buffer. Combinational read data missed the 200 MHz `pclk` by 0.65 ns at slow in the flow, through the park decode and the snapshot select (doc/notes/logic-flow.md).

A write to FORCE or TRACK is taken on the first access cycle, and `pready` stays low until the word has been acknowledged, but only while `clk_div` runs (`clock_alive` high and not asleep). With the clock stopped the write completes at once and the word crosses when the clock returns. A restart or load_track command waits in the register block until both data channels are idle, so load_track always sees a FORCE written before it. STATUS reads PARK whenever the core is asleep, because `clk_div` usually stops before the PARK state can be captured. `cal_fail` crosses as a level for the same reason.

## Registers

| Addr | Name | Bits | Reset |
|---|---|---|---|
| 0x00 | CTRL (rw) | [0] standby, [1] bypass, [2] auto_relock, [3] override, [4] load_track (write 1, reads 0), [5] restart (write 1, reads 0) | 0 |
| 0x04 | STATUS (ro, w1c) | [3:0] state, [4] locked, [5] lost_lock, [6] cal_fail, [7] overrun, [8] asleep, [9] clock_alive | 0 |
| 0x08 | CODES (ro) | [5:0] count, [12:8] coarse, [20:16] fine, [24] invert | 0x2 |
| 0x0C | FORCE (rw) | [5:0] count, [12:8] coarse, [20:16] fine, [24] invert | 0x2 |
| 0x10 | TRACK (rw) | [5:0] fine_per_coarse, [13:8] coarse_per_count | 0x70D |

A read of STATUS, CODES or TRACK waits for a new snapshot while `clk_div` runs (see Crossings). lost_lock, cal_fail and overrun are sticky and clear on a write of 1. A set in the same cycle wins. The lost_lock and overrun events of a snapshot are taken once, when it arrives, so they show in the read that asked for it. TRACK reads back the written value at once and the learned values after a search. Readback ignores snapshots taken before the last TRACK write reached `clk_div`. Override holds the FORCE codes, count forced to 0 in bypass. Leaving override starts tracking from those codes without a search.

`presetn` returns CTRL, FORCE, TRACK and the sticky bits to their reset values and leaves the sequencer alone, so TRACK then reads the ratios that the sequencer holds. A reset of `rst_n` alone restarts the sequencer with the FORCE and TRACK words of the `clk_div` side at their reset values, while the register block keeps what was written, so FORCE and TRACK must be written again before override or load_track.

## Register clock

The register block, the source end of every channel and the snapshot request run on a branch of `pclk` gated by `narix_clock_gate`. Its enable is high during a transfer (`psel`), while a channel or the snapshot request is in flight and `clock_alive` is high, and for one edge of any step that is pending (a send, the events of a returned snapshot, a new `cal_fail`, a `lost_lock` from the monitor, a change of `wake`). A channel that waits on a stopped `clk_div` keeps the branch closed until the clock returns. The status synchroniser (three bits), the reset synchroniser and the clock monitor stay on the ungated branch, so the `pclk` root drives 21 flops and the clock gate, and the tree builder buffers it. The snapshot register is the only clocked store of the snapshot on `clk_div`, behind a second clock gate. Counts before and after, an estimate of the clock cost and the slack of the register paths at 200 MHz from synthesis are in doc/notes/register-power.md.

## Loop co-simulation

`benches/cosim/narix_ctrl_cosim.v` instantiates `narix_seq` alone with the register side tied (no standby, clock present, no override, no search) and loads the preset codes and ratios through `load_track` for the first four edges. Icarus makes every module that nothing instantiates a root, and d_cosim then takes the ports of every root, so the wrapper names `narix_ctrl` in a generate branch that is never elaborated. Without it the pin-order deck saw 46 inputs and 106 outputs.

## Verification

`tests/rtl/run.sh` runs four self-checking benches, the reset test and the d_cosim pin-order deck, and exits non-zero on any failure or a missing result line.

| Bench | Cases |
|---|---|
| `tb_track.sv` | convergence both ways, step doubling, fine and coarse carries, coarse ends with count held, run-away, bypass ends, stuck PD, overrun, load while locked, block with `auto_relock`, tracking over two carries each way with a ratio write, gated clock edges over 2,000 updates, and at every edge of every case that no gated register would change while its gate is closed |
| `tb_search.sv` | cold lock over 16 phases at 200 and 50 MHz with the count active and at 400 MHz in bypass, 32 phases at 251 MHz with fast lines in bypass, the `invert` retry, `cal_fail` with the PD stuck either way and beyond the line range, overrun ending the count search, a drift to a coarse end with `auto_relock`, a bypass write under a lock both ways (`locked` low before `count` and `bypass` move, checked at every edge of every case), and at every edge of every case that a change of `coarse_sel` alters at most one select at or below the higher of the two turning cells and settles to the thermometer of the code (moves of several cells in the search, a restart after a move, overrides at almost every edge); over all cases, that `sel_ready` is low in reset and toggles at every `clk_div` edge after it, and that the select word moves only at those edges |
| `tb_cdc.sv` | synchroniser latency, handshake word order with either clock faster, with the destination stopped and with the word taken at arrival, no transfer after a reset of both ends, the monitor with `clk_div` at 6.25 MHz and `pclk` at 200 MHz, with `pclk` at exactly `clk_div`/2 from eight phases, at 24.94 MHz, and swept over 32 frequencies from 10 to 200 MHz against `clk_div` at 50 and 6.25 MHz (never a loss while `clk_div` runs, a loss within 134 `pclk` cycles after it stops), stop, standby and unlocked stop |
| `tb_regs.sv` | once for each `pclk` of 33.3 MHz, 25 MHz (`clk_div`/2 exactly), 24.94 MHz, 200 MHz and 10 MHz, with a 200 MHz input: reset values, cold lock and CODES readback with wait states, CTRL fields, override with FORCE writes at random `pclk` phases, load_track, TRACK readback, restart, a reset of `presetn` alone after an odd number of TRACK writes, 40 µs of lock with no drop of `clock_alive` or `locked` and the register clock closed, standby with CODES read from the parked sequencer and a FORCE write while stopped, clock loss with and without `auto_relock`, a CODES read across a clock loss (the read ends, the request is answered after the return, and the snapshot register changes only while a read waits for it with `clock_alive` high), FORCE and TRACK written during a reset of `rst_n` alone and delivered after it, cal_fail park and restart, overrun |
| `tb_reset.sv` | every output bit known after reset of both sides, together and alone |

The search plant in `tb_search.sv` answers with two edges of latency, so a decision taken one edge early fails the cold-lock cases. Each bench was also run against edited copies of the RTL (decision at the first edge, a 12-cycle guard, the wrong `invert`, overrun ignored, no blanking edge before a relock, a handshake without busy, no `pready` wait, `locked` not gated, no coarse-end block), and each edit failed at least one case. For the register side, the TRACK channel's source reset on `presetn` fails the `presetn` case at every `pclk`, an echo limit of 64 fails the monitor stop case, and the RTL of commit f0f0d9a (heartbeat monitor, snapshot on every change) fails 9 cases of `tb_regs` and then hangs until its time limit.

The logic bench (`python3 -m narix.logic_bench`) adds a case `lock_with_pclk_25`: a cold lock at 200 MHz with `pclk` at 25 MHz, then 2,000 `clk_div` edges in which `locked` and `clock_alive` must stay high, and STATUS must then read locked, `clock_alive` and no `lost_lock`. Over all its runs, `sel_ready_every_edge` requires a toggle of `sel_ready` at every `clk_div` edge from its first toggle after each reset.

| Result (Icarus 13.0, ngspice-45) at commit dad2011 | Value |
|---|---|
| failed_cases (`bash tests/rtl/run.sh`) | 0 of 121 |
| reset_unknown_outputs | 0 |
| cosim_pin_order_errors | 0 |
| longest echo, `pclk` 200 MHz, `clk_div` 6.25 MHz (`tb_cdc`) | 63 `pclk` cycles (limit 128) |
| latest loss after the last `clk_div` edge over the sweep (`tb_cdc`) | 131 `pclk` cycles |
| logic bench failed_required (`python3 -m narix.logic_bench`, cocotb 2.1) | 0 of 16 |
| logic bench cold lock at 50 and 400 MHz, relock after drift | 348, 212 and 104 cycles |

The routed figures of the logic (timing at slow and fast, routing and power) are in doc/notes/logic-flow.md.
