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

| Clock | Commit f0f0d9a | Commit 53c520d |
|---|---|---|
| `pclk`, ungated | 162 | 21 |
| `pclk`, gated register branch | 0 | 87 |
| `clk_div`, ungated | 291 | 242 |
| `clk_div`, gated snapshot register | 0 | 36 |
| All flops | 453 | 386 |
| Clock gates | 0 | 2 |
| Cells (generic) | 3303 | 3344 |

The 21 ungated `pclk` flops are the reset synchroniser (2), the status synchroniser (6) and the clock monitor (13). The `pclk` root drives them and the clock gate, so the flow's tree builder must still buffer that net to meet the fanout limit of 8. In lock with no transfer the gated branch receives no edge, which `tb_regs` checks over 40 µs at each `pclk`. No power figure of the changed RTL has been made yet, which needs the flow.

## Commands

`narix_clock_gate.sv` does not parse in `read_slang` as it stands (doc/notes/clock-gate-slang.md), so the counts were made on a copy of `rtl/` in which the gate's instance was renamed, with this script (RTL standing for the copy):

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
