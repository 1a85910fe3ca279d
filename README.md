# Narix

Narix is a wide-range all-digital deskew DLL for the forwarded-clock receiver of a die-to-die link, on IHP SG13G2 at
1.2 V, for forwarded clocks from 50 to 400 MHz. It delays the received clock so that the sampling clock, after the
receiver clock tree, rises with the receiver front-end output, and it keeps a 50% duty cycle. The delay line starts
with a cycle-controlled delay unit: two cells, fired by the rising and the falling input edge, each run a gated
five-stage ring for a programmed number of cycles, and an edge combiner merges them into one 50% clock. A 31-unit
MOS-varactor fine line and a 32-cell path-selector coarse line follow. Their selects pass through a select bank of
63 pulsed latches, which every combiner edge loads ahead of a settling delay, so an edge meets one code version in
both lines across a carry (doc/notes/select-bank.md).

The detector compares the front-end output `fe` with the replica output `fb` through the two equal halves of a
detector buffer, so `fe` and `fb` each carry exactly the load of a lane's data receiver and the loop aligns the tree
leaf with the lanes' data. The replica is one root-to-leaf path of the receiver tree, kit clock buffers and metal
routes, with a stronger lane buffer so that `fb` rises as fast as `fe` (doc/notes/replica-metal-tree.md). Every net
between blocks carries a wire estimate from the floorplan sketch in doc/floorplan.md, which also sketches the
receiver tree that the benches carry.

```
clk_in ─> rx_buffer ─┬─> fe ───────────────────────────────────────────────────────────┐
                     ├─> clk ──> ccdc A ─┐                                              │
                     ├─> clk_b ─> ccdc B ─┴─> edge_combiner ─> select_bank <─> fine_line │
                     │                                            │                     │
                     └─> div4 ─> clk_div ─> narix_ctrl (RTL)      └─> coarse_line        │
                                   │  codes   ▲    │ selects            │                │
                                   ▼          │    └─> select_bank      out_driver ─> clk_out (receiver tree)
                               code_bank      │                         │
                                              └── bbpd <── pd_buffer <── fb <── tree_replica
                                                               ▲ (fe and fb through matched halves)
                                                               └── fe
```

## Calibration and control

`narix_ctrl` (SystemVerilog, `rtl/`, described in doc/controller.md) calibrates the line itself after reset or
enable. It holds a guard preset for 16 reference cycles and picks `invert` so that `pd_late` reads 1, raising the
guard two coarse steps when both settings read alike. It then runs a bracketed binary search of count, a coarse
search at count c−1 and c−2 (learning coarse steps per count step, and keeping count c−2), and a fine search at
two coarse codes (learning fine steps per coarse step), each decision from a detector sample at least 6 reference
cycles after the codes moved. A coarse move of several cells goes out as two select words on consecutive
`clk_div` edges, make-before-break, and the search waits for the second. Tracking steps fine by one LSB per `clk_div` cycle, doubling after four moves one
way, carries between fine and coarse, and never changes count; lock detect asserts `locked` after 8 updates within
4 LSB. Standby is a request: the core parks and wakes into tracking without a search. An APB register block
(CTRL, STATUS, CODES, FORCE, TRACK) gives code readback and override; single bits cross on two-flop synchronisers,
multi-bit fields by toggle handshake, and a `pclk`-domain monitor clears `locked` when the input clock stops: `pclk`
toggles a probe that `clk_div` echoes back, so it works at any `pclk` from 10 to 200 MHz. The register block runs
on a gated clock, the code snapshot crosses only when it is read, and `pd_late` drives only the last 2:1 select
before each `clk_div` flop.

## Results

The table below is from the `signoff run` of `.ci/run` on a clean clone of commit bdbb1cb, except the ccdc pair row,
which is from the `.ci/run` of edfb754 (runs/signoff_ci.txt, which now holds that run), and the code-step rows (`make code-step`):
the receiver tree of kit buffers and metal routes with the replica as one of its paths, the detector buffer's equal
halves with their standby gating, every block bench driven and loaded as the core, wire estimates on every net
between blocks, the static phase error at a leaf of the receiver tree, one select bank and the extracted fine line.
Every row was met except those listed in `signoff/pending`, and the four planted faults were caught; the run ended
SIGNOFF FAIL only because four rows of that list (`model_agreement`, `lock_corners`, `lock_corners_transistors`, `static_phase_error_corners`) were met at
every corner and had to leave it, which the next commit did. The run took more than the two-hour cut of CI on this
machine (doc/notes/ci-time.md). The run of edfb754 ended SIGNOFF FAIL because its duty and standby_wake decks passed
their wall-clock limits, so its other rows are not copied here.
The figures come from the schematic (transistor netlists of the xschem leaf cells and the SPICE blocks, with the
kit's junction areas and the wire estimates of doc/floorplan.md, and the extracted fine line in its place), or from
the phase-domain model (`narix/model.py`) fitted to the block benches of the same corner with the RTL controller
closing the loop in Icarus, as the source column says.

| Row (limit) | typ | slow | fast | Run | Source |
|---|---|---|---|---|---|
| Count span at 50 MHz (>= 10 ns) | 21.6 ns | 22.1 ns | 21.2 ns | blocks | schematic |
| Count span at 250 MHz (>= 2 ns) | 5.5 ns | 5.8 ns | 5.3 ns | blocks | schematic |
| Bypass span at 250 and 400 MHz (>= 2 and 1.25 ns) | 3.66 ns | 5.12 ns | 2.70 ns | blocks | schematic |
| Coarse range over count step (>= 1.2) | 7.44 | 7.02 | 7.76 | blocks | schematic |
| Fine range over coarse step (>= 1.2) | 2.16 | 2.14 | 2.29 | blocks | schematic |
| Count span at 25 MHz (stretch, >= 20 ns) | 32.1 ns | 41.9 ns | 22.8 ns | blocks | schematic |
| Cold lock at 50 MHz (<= 512 cycles) | 348 cycles | 332 cycles | 348 cycles | blocks | model |
| Cold lock at 400 MHz (<= 512 cycles) | 228 cycles | 228 cycles | 232 cycles | blocks | model |
| Cold lock at 25 MHz (stretch, <= 512 cycles) | 360 cycles | 348 cycles | 364 cycles | blocks | model |
| Relock from standby after 30 C drift (<= 256 cycles) | 104 cycles | 356 cycles (missed, pending) | 108 cycles | blocks | model |
| Settling run locked at 200 MHz (1) | 1 | 1 | 1 | loop, settling run | schematic, behavioural rings |
| Transistor run: right count, PD sign and edges (1) | 1 | 1 | 1 | loop, transistor run | schematic |
| Static phase error at the tree leaf (<= 40 ps) | 11.9 ps | 17.9 ps | 10.8 ps | loop, sweep | schematic |
| The same at the replica (no row) | 14.4 ps | 14.9 ps | 11.9 ps | loop, sweep | schematic |
| Model against settling run (<= 20%) | 7.4 % | 0.6 % | 12.1 % | loop, settling run and model | schematic and model |
| Core power at 200 MHz (<= 3 mW with the logic) | 1.22 mW | 1.22 mW (no row) | 1.57 mW (no row) | loop, transistor run | schematic |
| clk_out duty at 200 MHz (47 to 53%) | 50.3 % | 50.4 % | 50.1 % | duty | schematic |
| clk_out duty at 50 MHz (47 to 53%) | 49.9 % | 49.9 % | 50.0 % | duty | schematic |
| ccdc miscounted codes (0) | 0 | 0 | 0 | ccdc | schematic |
| ccdc pair, codes 1, 2, 4 and 8 counted apart (0, project row) | 0 | 0 | 0 | ccdc_pair | schematic |
| Detector sense, `late` with `fb` 40 ps ahead and behind (1 and 0, project rows) | 1, 0 | 1, 0 | 1, 0 | bbpd_sense | schematic |
| Overrun missed windows (0) | 0 | 0 | 0 | overrun | schematic |
| Overrun false windows (0) | 0 | 0 | 0 | overrun | schematic |
| Standby power, worst of 400, 200 and 50 MHz parked after running (<= 50 uW) | 27.1 uW (400 MHz) |  |  | standby | schematic |
| Runt pulses over four parks and wakes (0) | 0 |  |  | standby_wake | schematic |
| Logic bench failed required cases (0) | 0 cases |  |  | logic | RTL in Icarus with the model |
| Logic bench required cases | 17 cases |  |  | logic | RTL in Icarus with the model |
| Unknown outputs after reset (0) | 0 bits |  |  | logic | RTL in Icarus |
| Code step, edge outside its span (<= 15 ps, project row) | 95.4 ps (pending) | 127.4 ps (pending) | 22.0 ps (pending) | code_step (make code-step, outside CI) | schematic |
| Code step at the collision frequency, edge outside its span (<= 15 ps, project row) | 27.6 ps (pending) | 41.9 ps (pending) | 20.5 ps (pending) | code_step (make code-step, outside CI) | schematic |
| Code step, narrowest pulse (>= 30%, project row) | 44.5 % | 41.3 % | 48.6 % | code_step (make code-step, outside CI) | schematic |
| Select bank loads at the third edge after ready (1, project row) | 1 | 1 | 1 | select_bank | schematic |
| Select bank settling margin (>= 50 ps, project row) | 92.1 ps | 142.7 ps | 62.6 ps | select_bank | schematic |
| Replica against the tree leaf, `rep_err` (within 5 ps, project row) | +2.6 ps | -2.7 ps | +4.5 ps | out_driver | schematic |
| Detector buffer's added skew (within 5 ps, project row) | +1.2 ps | -0.7 ps | +3.2 ps | pd_buffer | schematic |
| The same, σ of 20 mismatch samples (<= 3.7 ps, project row) | 2.69 ps |  |  | pd_buffer | schematic |
| Committed model figures that differ from the block benches (0, project row) | 0 | 0 | 0 | blocks | schematic |
| Detector `late` off its rail after retiming (<= 10%, project row) | 0.00008 % | 0.0006 % | 0.00001 % | blocks (bbpd run) | schematic |

Mismatch samples at typical (fixed seeds, same run): ccdc miscounted codes 0 in all ten, and `clk_out` duty within
the 48.5 to 51.5% stretch rows at 200 and 50 MHz over ten. The five samples of the static phase error read 10.4 to
18.6 ps at the tree leaf, each started from the model's codes of the committed parameters. The loop bench takes
its tables from those parameters at every corner, and the blocks bench of the same run found each of their figures
equal to its own benches (project row `params_current`).

In standby the detector's sampler and settle stages stop (doc/notes/standby-power-top-rate.md). Parked after
running, the core draws 27.1, 13.7 and 4.1 µW at 400 MHz in bypass, 200 and 50 MHz, and 13.6 µW parked from
power-up at 200 MHz (`signoff sim signoff/narix.toml standby --corner typ` and `standby_wake` on commit acfbd79,
schematic; the `.ci/run` of bdbb1cb gave the same 27.1 µW). The detector buffer's added skew reads -4.0 to +5.8 ps
over 20 samples (σ 2.69 ps), where the ungated buffer read -3.4 to +5.0 ps (σ 2.16 ps).

The model agreement was met in the `.ci/run` of bdbb1cb: 7.4% at typical, 0.6% at slow and 12.1% at fast, where
the run of d358a9e read 32.4% at typical (doc/notes/model-agreement-typical.md). The lock is now count 2 without
invert at every corner, and the stand-in's skew is the mean of its settled edges (doc/notes/loop-stand-in-scatter.md). The
model is anchored at the zero-skew code and compared over the cycles both traces have; in the run of f747e74 it settles at cycle 44, 45
and 32 against the settling run's 36, 37 and 33. Near zero one trace takes one more 4 LSB step than the other,
which turns on less than a picosecond at the detector's flip, about what the 20 ps time step of the core decks
resolves (doc/notes/loop-time-step-fine-steps.md). The code-step rows are judged in bypass at 400 MHz at coarse
14 to 15 (typical and slow) and 11 to 12 (fast), where the single bank's limit shows (doc/notes/select-bank.md).
Their figures above are from `make code-step` at commit ef4e667 (runs/code_step.md, schematic), the same in every
printed digit as in the `.ci/run` of bdbb1cb.
Before commit 47dde59 the code-step harness's bank took no code at fast, so its fast figures were taken at count 0
(doc/notes/code-step-bank-strobe.md); the bench now checks the bank's codes at the end of every case.

The controller holds its select word a whole `clk_div` period and toggles `sel_ready` with it, and the select bank
loads a word only after that toggle has passed two flops clocked by its own pulses (doc/notes/select-bank.md; row
`select_bank_load_edge`, with the planted fault `select_ready_one_flop`). Every code-step case takes its selects from
kit flops on a stand-in of the logic's `clk_div` tree with the bits' own skew, and one case a corner runs at the
frequency where the latches used to close on the moving word. There the carries still land 28.1 ps off at typical
(row `code_step_word`, pending): the first edge after a carry lands beyond its place by 20 to 28 ps, the single
bank's limit, not the word's timing (doc/notes/select-word-collision.md).

The fine line is the first drawn block (layout/fine_line.tcl, Magic with the kit's device generators,
41.1 by 11.0 um, 450 um²). `signoff run signoff/fine_line.toml` in the `.ci/run` of commit b5679fb ended SIGNOFF PASS:
DRC, LVS (136 devices), extraction with 68 fF of wiring, the planted layout fault caught by LVS, and its rows on
the extracted line in the `fine` bench, where the select bank's last settling
stages drive it, its selects come from the bank's latches and its coarse line buffer loads it. Every bench of signoff/narix.toml simulates the extracted
line (capacitance only) in its place.

| Row (limit) | typ | slow | fast | Run | Source |
|---|---|---|---|---|---|
| Fine range over coarse step, drawn line (>= 1.2; project row >= 2.1) | 2.19 | 2.15 | 2.33 | fine | extracted layout |

![Fine line layout](doc/fine_line_layout.png)

The logic was taken through the stock OpenROAD flow for ihp-sg13g2 by the `flow` bench (`python3 -m narix.flow`,
also `make flow`), with `clk_div` at 10 ns, `pclk` at 5 ns, `pd_late` and `overrun` launched from the falling
400 MHz reference edge less the detector clock's lead (doc/notes/flow-detector-clock-lead.md), and a 5% derate.
The figures below are from the routed layout of the `.ci/run` of b5679fb; the power uses the activity of a
gate-level Icarus run of 2,000 `clk_div` edges of tracking at 50 MHz.

| Row (limit) | Value | Run | Source |
|---|---|---|---|
| Routing violations of the logic (0) | 0 | flow | routed layout |
| Setup slack, slow and fast, 5% derate (>= 0) | +0.073 ns (slow +0.392, fast +1.072, tree insertion 0.927 ns against a 1.0 ns bound) | flow | routed layout |
| Hold slack, slow and fast, 5% derate (>= 0) | +0.103 ns (slow +0.252) | flow | routed layout |
| Logic power at a 50 MHz `clk_div` (stretch, <= 0.6 mW) | 1.40 mW (missed; under the 1.6 mW ceiling) | flow | routed layout, gate-level activity |
| Core and logic at 200 MHz (goal, <= 3 mW) | 2.62 mW (1.22 + 1.40) | loop and flow | schematic and routed layout |

The model's cold-lock figure is the worst over 16 input phases and both starting `invert` states; relock is
lock, standby, 30 °C of drift (both ways at typical, inward at the extremes) and wake. The loop bench's settling
run (behavioural rings and counters, every other block on transistors, the RTL controller in d_cosim) starts
16 LSB from the zero-skew code found by a held-code run of the whole core.

The detector's sampler holds its last decision over a band of skews: the sweep flips at different codes up and down,
and the static phase error includes the band. The bbpd bench bisects the flip after four decisions of each sign as
well as from reset (at typical +7.5 ps after decisions of `late` high and -4.5 ps after decisions of `late` low,
against +1.1 ps from reset; `signoff sim signoff/narix.toml bbpd --corner typ`, schematic), and the model's detector flips where its last decision puts it
(doc/notes/bbpd-hysteresis.md). Stepped 0.05 ps across both flips, `late` was within 0.0007%, 0.0002% and 0.00001% of a rail 1.25 ns after
the retiming edge at slow, typical and fast (`signoff sim signoff/narix.toml bbpd --corner C` at commit 8e9a15c,
schematic); the project row `bbpd_rail` now reads this figure from the bbpd run that the blocks bench makes for the
model. With `fb` 40 ps ahead of `fe` `late` read 1, and with `fb` 40 ps behind it 0, at all three corners (project
rows `bbpd_sense_early` and `bbpd_sense_late`, `signoff sim signoff/narix.toml bbpd_sense --corner C` on commit
bdbb1cb, schematic, the bbpd bench's two end runs alone); the planted fault with the sampler's pins swapped reads
0 and 1.

Deterministic jitter: with the codes held at typical, the `clk_out` period pattern at the `clk_div` rate is
0.02 ps peak to peak and the period spread 0.04 ps (`dj_pp_ps`), from `signoff sim signoff/narix.toml clk_pattern
--corner typ` on the schematic with ideal supplies (doc/notes/clk-div-pattern.md). Before div4 had its own clock
buffer the pattern was 15.9 ps peak to peak. Random jitter is not estimated yet.

Not yet built, each listed with its reason in `signoff/pending`: the random jitter estimate, the datasheet, the
count sweep and the supply model. At the corner crossings one row is open: the drawn fine line's range is 1.79
coarse steps at slow and cold against the 2.1 that the second fine search needs. The stretch row of the logic's power is missed and listed there too. The code-step word row is open after one attempt, and the code-step edge row after three: with one select bank the
window between the edge ahead passing its turning cell and the next edge's selects settling is closed in bypass at
400 MHz (doc/notes/select-bank.md). The whole-transistor settling run in `runs/loop_full_typ.md` is a record of an
earlier core (commit 1e7b85b), kept for its waveform figures.

![Lock transient](doc/lock_transient.png)

The plot (`python3 -m narix.plots RUN doc/lock_transient.png`, generated from the loop bench's typical run folder
of the CI run) shows the settling run, behavioural rings and counters with every other block on transistors,
against the phase-domain model on the same 16 LSB step.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, xschem, Icarus
Verilog, Magic, netgen, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Yosys and the IHP SG13G2 kit under
`PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. Until
then `signoff run` ends with SIGNOFF OPEN, and every open item is listed with its reason in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make typ     # the main job: the loop bench at the typical corner, then the open items
make test    # the tests: pytest, the RTL benches, signoff run and the pending list
```

`make typ` exits non-zero while a row it prints is missed or unmeasured, even one that is open, and then prints
the list of open rows with their reasons, `signoff/pending`. `make test` is what `.ci/run`
calls. On this machine's 8 cores the `.ci/run` of bdbb1cb took 171 minutes and at least 1177 core-minutes (the
specification check 145 minutes), beyond the two-hour cut of CI: the machine now runs the same decks at about half
the speed of the run of d358a9e, whose specification check took 96 minutes. With KLU, the drift tables from the committed parameters, the code-step rows outside CI and a schedule of sixteen jobs, the `.ci/run` of edfb754 took 113 minutes and 860 core-minutes, and failed only because the duty and standby_wake decks passed their wall-clock limits, since raised. doc/notes/ci-time.md
has the time by bench and what would cut it. `make loop-full` records the whole-transistor settling run in `runs/`; it takes about an hour and
is not part of CI. `make code-step` runs the code-step rows of `signoff/code_step.toml` at the three corners through
`signoff sim` and keeps what signoff printed in runs/code_step.md; its fifteen whole-core cases take about 190
minutes of CPU, so it is not part of CI either. `make crossings` runs each block bench, the blocks bench and the drawn fine line's bench once at
the corner crossings (slow and cold, fast and hot at low supply, passives against transistors) through `signoff sim`
on `signoff/crossings.toml` and `signoff/fine_line_crossings.toml`, so signoff prints every row's verdict there,
and keeps what it printed in runs/crossings.md. It is not part of CI. At commit 81923c6 it took about 45 minutes with three jobs. Since the tree became metal it has
not run whole; runs/crossings_d358a9e.md holds slow_cold for every bench and `rep_err` at the other crossings
(-0.2 to +4.5 ps, doc/notes/crossings.md).

While working on one block: `signoff sim signoff/narix.toml BENCH --corner typ`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by `make netlists` |
| `spice/` | one hand-written subcircuit a block, and `narix_core.sp` above them |
| `benches/` | block benches, the loop harness, the behavioural cells and the d_cosim wrappers |
| `rtl/` | `narix_ctrl` in SystemVerilog |
| `narix/` | the bench commands (`narix.bench`), ngspice runner, loop runs, phase-domain model and its committed parameters (`narix/params/`, written by `python3 -m narix.params`), logic bench and measurement code |
| `tests/` | pytest tests, the RTL benches, test inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the controller, the design review table and design notes |
| `runs/` | recorded runs |
