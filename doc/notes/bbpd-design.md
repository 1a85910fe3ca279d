# bbpd: bang-bang phase detector

The detector samples `d` (the replica output `fb`) on the rising edge of `clk` (the front-end output `fe`) and retimes the decision on the falling edge, so `late` is stable for a whole period and changes half a period away from the edges at which the logic samples it. `late` is high when `fb` was already high at the `fe` edge, which means more delay is needed.

| Port | Dir | Function |
|---|---|---|
| `clk` | in | `pd_clk`, `fe` through the detector buffer's nx_inv_2 stage |
| `d` | in | `pd_fb`, `fb` through the matching stage of the same buffer |
| `late` | out | decision (`pd_late`), 17.8 fF of wire and one logic input (sg13g2_buf_1) |
| `vdd`, `vss` | supply | |

## Circuit

- `nx_pd_sample` is a nine-transistor TSPC flop with an inverter output. Its input pair is 1 um, so the mismatch share of the offset stays well below a picosecond. The `y` evaluation stack is 2 um against a 0.5 um n device on `x`, so a `d` edge that arrives after `clk` cannot stop `y` from falling.
- The same cell holds the inverter that clocks the retiming flop and the dummy gates on `d`. The dummies give `d` the same gate load as `clk`, so both edges reach the sampler with the same slope at every corner. This is what sets the offset near zero (see bbpd-offset.md).
- The retiming flop is `nx_tspc_dffk`, the static TSPC flop of the code bank, clocked on the falling `clk` edge through that inverter. Its keepers hold `late` at any input frequency.

## Results

Run with `signoff sim signoff/narix.toml bbpd --corner CORNER`. The testbench drives both inputs from 200 MHz pulse sources through nx_inv_2 stages and bisects the skew ten times over -40 to +40 ps, so the offset is resolved to 0.08 ps.

| Corner | offset (ps) | p_200 (uW) |
|---|---|---|
| typ | 1.1 | 3.8 |
| slow | 0.5 | 3.4 |
| fast | 1.3 | 4.4 |

With mismatch (`--samples 2`, typ) the offset was -0.35 and -0.04 ps. The offset is the `d` minus `clk` skew at which `late` flips, positive when a slightly late `fb` still reads as early. `p_200` is the mean supply power of the block alone with a steady decision, so it leaves out the toggling of `late` in lock, which was not simulated.

## Limits

- The sampler has no regeneration. Inside a window of about a picosecond, `y` stops part way, and the static retiming flop must resolve it. The bbpd bench steps the skew by 0.05 ps over 0.5 ps across each flip (after four decisions of each sign) and reads `late` 1.25 ns after the retiming edge, the earliest a `clk_div` edge at 400 MHz can take it. At slow (`signoff sim signoff/narix.toml bbpd --corner slow`, schematic) the worst of the 22 runs was 0.0007% of the supply from a rail, so `pd_late` can drive the logic's last 2:1 selects without a synchroniser. The row `bbpd_rail` holds it under 10% at every corner.
- The offset was measured with identical drivers on both inputs. A stronger or weaker `fe` driver in the core moves it by the difference of the two edge delays.

## Sense

`pd_late` is 1 when more delay is needed. The bench's two end runs read `late` with `fb` 40 ps ahead of `fe`
(`late_at_early`, which must be 1) and 40 ps behind it (`late_at_late`, which must be 0). The same two runs, after
the same path run, make the bench `bbpd_sense` (benches/bbpd_sense.sp, on the circuit of benches/bbpd/harness.sp
that the bbpd bench also includes), and the project rows `bbpd_sense_early` and `bbpd_sense_late` read them there
at every corner. `signoff sim signoff/narix.toml bbpd --corner C` on the schematic printed 1 and 0 at typical,
slow and fast (the tree of commit 826a435), and so did the bbpd_sense bench on the tree of this change (see the
README for the run). With the planted fault tests/faults/bbpd_pins_swapped.patch applied to a copy, the
bbpd_sense bench at typical printed 0 and 1, so both rows fail. The fault used to rerun the whole bbpd bench,
with its bisections and run-ups, at three corners (about 20 minutes of CPU a corner on the machine of the
.ci/run of 34fb178); the bbpd_sense bench takes about 1.5 minutes of CPU a corner.
