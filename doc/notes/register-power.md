# Register block power

The first trial of the stock flow put 1.88 mW of the logic's 4.06 mW in the `pclk` domain at 100 MHz (doc/notes/logic-flow-trial.md). Every `pclk` flop ran ungated, and a status snapshot crossed from `clk_div` whenever the previous one had arrived. The codes change at every tracking update (every 20 ns at 200 MHz) while one toggle handshake takes 70 to 90 ns, so a transfer was always in flight and a gate on the register clock would never have closed.

## What changed

- The register block, the source end of every channel and the snapshot request run on a branch of `pclk` gated by `narix_clock_gate`, open around a transfer and while a channel is in flight with `clk_div` running.
- The snapshot crosses only when STATUS, CODES or TRACK is read, into one register on `clk_div` behind its own clock gate, and `pclk` reads that register in place.
- The snapshot fields were held four times: in the sequencer, in the channel's hold on `clk_div`, in the channel's data register on `pclk` and again in the register block (state, codes and the TRACK word). They are now held in the sequencer and the snapshot register.
- The sequencer takes a command and the TRACK ratios from the channel's hold at the edge of arrival, so those channels lost their data registers on `clk_div`.
- FORCE keeps its register, its hold and its register on `clk_div`. Override reads FORCE at every edge, and a second FORCE write must complete while the first waits on a stopped `clk_div`, so neither copy can go.

## Flop counts

Yosys 0.69 generic synthesis of `narix_ctrl`, flattened. Flops are counted by the net on their clock pin. The counts include the sequencer, which was not changed between the two commits.

| Clock | Commit f0f0d9a | Commit 3a01bbe |
|---|---|---|
| `pclk`, ungated | 162 | 21 |
| `pclk`, gated register branch | 0 | 88 |
| `clk_div`, ungated | 291 | 242 |
| `clk_div`, gated snapshot register | 0 | 36 |
| All flops | 453 | 387 |
| Clock gates | 0 | 2 |
| Cells (generic) | 3303 | 3301 |

The 21 ungated `pclk` flops are the reset synchroniser (2), the status synchroniser (6) and the clock monitor (13). The `pclk` root drives them and the clock gate, so the flow's tree builder must still buffer that net to meet the fanout limit of 8. In lock with no transfer the gated branch receives no edge, which `tb_regs` checks over 40 µs at each `pclk`.

## Power estimate

The flow gives the power that counts. Before it ran on the changed RTL, we made an estimate of the clock cost with OpenSTA on the mapped netlists (typical library, no clock tree and no wires). Every data net was held at zero activity, so only `pclk` (100 MHz) and `clk_div` (50 MHz) toggle, and the per-instance power of the cells whose clock pin is on `pclk` was added up.

| Cells on the `pclk` root | Commit f0f0d9a | Commit 3a01bbe |
|---|---|---|
| Cells | 162 flops | 21 flops and the clock gate |
| Power at 100 MHz, data idle (estimate) | 0.88 mW | 0.16 mW |

A `pclk` flop costs about 5.4 µW at 100 MHz with its data idle, so the ungated branch costs about 0.31 mW at 200 MHz, most of it the clock monitor. OpenSTA carries `pclk` through the clock gate at full rate whatever the enable, so the difference of the total power with `pclk` at 100 MHz and at 1 kHz (0.63 mW for the new netlist) is the cost with the register branch open at every edge, as during a transfer. Activity propagated without vectors gave totals that moved by a factor of ten between two mappings of nearly the same RTL, so no data power is given here.

## Timing at 200 MHz

The flow times `pclk` at 5 ns. OpenSTA on the same mapped netlist of commit 3a01bbe, with the slow library (1.08 V, 125 C), a 5% derate, ideal clocks, no wires, 1 ns of input and output delay on the APB ports and the two clocks asynchronous, gave these worst setup slacks:

| Path | Slack |
|---|---|
| `pclk` flop to `pclk` flop | +1.02 ns |
| `pclk` flop to the enable of the register clock gate | +1.11 ns |
| `pclk` flop to `prdata` | +0.30 ns |

The longest `prdata` path runs from the channel state through the choice of TRACK readback. An earlier version read the link reset in each channel's busy, and the unbuffered reset net (about 50 reset pins) put that path at −1.16 ns here. The flow buffers such a net, but the sends now wait for the link reset in the register block instead.

## Commands

`narix_clock_gate.sv` did not parse in `read_slang` before its instance was renamed (doc/notes/logic-clock-gate-keyword.md), so the counts were made on a copy of `rtl/` in which the gate's instance was renamed, with this script (RTL standing for the copy):

```
read_liberty -lib $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_slang RTL/narix_clock_gate.sv RTL/narix_clock_monitor.sv RTL/narix_ctrl.sv RTL/narix_handshake.sv RTL/narix_lock.sv RTL/narix_regs.sv RTL/narix_report.sv RTL/narix_seq.sv RTL/narix_sync.sv RTL/narix_track.sv --top narix_ctrl -DSYNTHESIS
synth -top narix_ctrl -flatten
stat
select -set flops t:$_*DFF*
select -count @flops w:pclk %co1:+[C] %i
select -count @flops w:clk_div %co1:+[C] %i
select -count @flops t:sg13g2_lgcp_1 %co2:+[GCLK,C] %i
select -count @flops w:report.snapshot_clock %co1:+[C] %i
```

The gated register branch is the third count less the fourth.

The netlists for the estimate were mapped with `dfflibmap -liberty` and `abc -liberty` after `synth`, and written with `write_verilog -noattr`. OpenSTA (`sta`) then ran the script below, and the lines of `inst.txt` whose instance has its `CLK` pin on the net `pclk` in the netlist were added up.

```
read_liberty $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog NETLIST
link_design narix_ctrl
create_clock -name pclk -period 10 [get_ports pclk]          ;# and -period 1e6 for the difference
create_clock -name clk_div -period 20 [get_ports clk_div]
set_power_activity -global -activity 0 -duty 0
set_power_activity -input -activity 0 -duty 0
report_power -instances [get_cells *] -digits 6 > inst.txt
report_power
```
