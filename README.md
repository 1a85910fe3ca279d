# Narix

Narix is a wide-range all-digital deskew DLL for the forwarded-clock receiver of a die-to-die link, on IHP SG13G2 at
1.2 V, for forwarded clocks from 50 to 400 MHz. It delays the received clock so that the sampling clock, after the
receiver clock tree, rises with the receiver front-end output, and it keeps a 50% duty cycle. The delay line starts
with a cycle-controlled delay unit: two cells, fired by the rising and the falling input edge, each run a gated
five-stage ring for a programmed number of cycles, and an edge combiner merges them into one 50% clock. A 32-cell
path-selector coarse line and a 31-unit MOS-varactor fine line follow.

```
clk_in ─> rx_buffer ─┬─> fe ───────────────────────────────────────────────┐
                     ├─> clk ──> ccdc A ─┐                                  │
                     ├─> clk_b ─> ccdc B ─┴─> edge_combiner ─> coarse_line  │
                     │                                           │          │
                     └─> div4 ─> clk_div ─> narix_ctrl (RTL)     fine_line  │
                                   │  codes    ▲                 │          │
                                   ▼           │ pd_late         out_driver ─> clk_out (receiver tree)
                               code_bank       │                 │
                                               └──── bbpd <── fb <── tree_replica
```

## Results

Every figure below is from the schematic (transistor netlists of the xschem leaf cells and the SPICE blocks, with
the kit's junction areas and estimated wire loads). No block has a layout yet. The loop and block figures come from
the `signoff run` of `.ci/run` on a clean clone (its output is kept in `runs/signoff_ci.txt`), the standby figure
from `runs/standby_typ.txt`, and the whole-transistor settling run from `runs/loop_full_typ.md`.

| Row (limit) | typ | slow | fast | Run |
|---|---|---|---|---|
| Count span at 50 MHz (>= 10 ns) | 21.4 ns | 21.9 ns | 21.0 ns | blocks |
| Count span at 250 MHz (>= 2 ns) | 5.17 ns | 5.88 ns | 5.20 ns | blocks |
| Bypass span at 250 and 400 MHz (>= 2 and 1.25 ns) | 3.69 ns | 5.16 ns | 2.73 ns | blocks |
| Coarse range over count step (>= 1.2) | 6.92 | 6.57 | 7.13 | blocks |
| Fine range over coarse step (>= 1.2; project row >= 2.1) | 2.45 | 2.39 | 2.60 | blocks |
| Count span at 25 MHz (stretch, >= 20 ns) | 34.3 ns | 41.5 ns | 24.6 ns | blocks |
| Settling run locked at 200 MHz (1) | 1 | 1 | 1 | loop, settling run |
| Cycles to settle inside 4 LSB, to `locked` | 28, 60 | 40, 68 | 44, 72 | loop, settling run |
| Transistor run: right count, PD sign and edges (1) | 1 | 1 | 1 | loop, transistor run |
| Static phase error (<= 40 ps, extracted fine line) | 79 ps | 34 ps | 71 ps | loop, transistor run (not met) |
| Core power at 200 MHz (<= 3 mW with the logic) | 1.02 mW | 0.99 mW | 1.72 mW | loop, transistor run |
| Standby power (<= 50 uW) | 9.7 uW | | | standby |
| Whole-transistor settling run, locked | 1 | | | `make loop-full`, runs/loop_full_typ.md |

The settling run has behavioural rings and counters, fitted to the corner's CCDC bench, and transistors everywhere
else. The transistor run has every block on transistors and starts at the model's lock codes. Both run the RTL
controller in d_cosim. The model's fixed delay comes from the block benches and misses the loads inside the core,
so the transistor run starts up to 80 ps from the true lock, and that shows as its static phase error. Random
jitter, duty cycle, the start-up search, standby logic, the model's lock times, the fine line layout and the logic
flow are not built yet; `signoff/pending` lists each with its reason.

![Lock transient](doc/lock_transient.png)

## Using it

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, xschem, Icarus
Verilog and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. Until
then `signoff run` ends with SIGNOFF OPEN, and every open item is listed with its reason in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make typ     # the main job: the loop bench at the typical corner
make test    # the tests: pytest, the RTL benches, signoff run and the pending list
```

`make test` is what `.ci/run` calls. On 8 cores it took 45 minutes, most of it in the loop bench, whose runs at the
three corners and five mismatch samples each take 20 to 25 minutes. `make loop-full` records the whole-transistor
settling run in `runs/`. It takes about an hour and is not part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by `make netlists` |
| `spice/` | one hand-written subcircuit a block, and `narix_core.sp` above them |
| `benches/` | block benches, the loop harness, the behavioural cells and the d_cosim wrappers |
| `rtl/` | `narix_ctrl` in SystemVerilog |
| `narix/` | the loop bench script, measurement code and the delay-table model |
| `tests/` | pytest tests and the RTL benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and design notes |
| `runs/` | recorded runs outside CI |
