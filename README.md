# Narix

Narix is a wide-range all-digital deskew DLL for the forwarded-clock receiver of a die-to-die link, on IHP SG13G2 at
1.2 V, for forwarded clocks from 50 to 400 MHz. It delays the received clock so that the sampling clock, after the
receiver clock tree, rises with the receiver front-end output, and it keeps a 50% duty cycle. The delay line starts
with a cycle-controlled delay unit: two cells, fired by the rising and the falling input edge, each run a gated
five-stage ring for a programmed number of cycles, and an edge combiner merges them into one 50% clock. A 31-unit
MOS-varactor fine line and a 32-cell path-selector coarse line follow. Their selects pass through a select bank of
63 pulsed latches, which every combiner edge loads ahead of a settling delay, so an edge meets one code version in
both lines across a carry (doc/notes/select-bank.md).

The detector compares the front-end output `fe` with the replica output `fb` through the two matched halves of a
detector buffer, so `fe` and `fb` each carry exactly the load of a lane's data receiver and the loop aligns the tree
leaf with the lanes' data. Every net between blocks carries a wire estimate from the floorplan sketch in
doc/floorplan.md.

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

The table below is from the `signoff run` of `.ci/run` on a clean clone of commit 5a056c2 (select bank of one
bank, extracted fine line), kept in `runs/signoff_ci.txt`. It ended SIGNOFF OPEN: every row was met except those
listed in `signoff/pending`.
The figures come from the schematic (transistor netlists of the xschem leaf cells and the SPICE blocks, with the
kit's junction areas and estimated wire loads, and the extracted fine line in its place), or from the
phase-domain model (`narix/model.py`) fitted to the block benches of the same corner with the RTL controller
closing the loop in Icarus, as the source column says. What stays open is listed in `signoff/pending`.

| Row (limit) | typ | slow | fast | Run | Source |
|---|---|---|---|---|---|
| Count span at 50 MHz (>= 10 ns) | 21.6 ns | 22.1 ns | 21.2 ns | blocks | schematic |
| Count span at 250 MHz (>= 2 ns) | 5.5 ns | 5.8 ns | 5.3 ns | blocks | schematic |
| Bypass span at 250 and 400 MHz (>= 2 and 1.25 ns) | 3.66 ns | 5.12 ns | 2.71 ns | blocks | schematic |
| Coarse range over count step (>= 1.2) | 7.44 | 7.01 | 7.76 | blocks | schematic |
| Fine range over coarse step (>= 1.2) | 2.19 | 2.16 | 2.31 | blocks | schematic |
| Count span at 25 MHz (stretch, >= 20 ns) | 32.1 ns | 41.9 ns | 22.8 ns | blocks | schematic |
| Cold lock at 50 MHz (<= 512 cycles) | 348 cycles | 332 cycles | 348 cycles | blocks | model |
| Cold lock at 400 MHz (<= 512 cycles) | 212 cycles | 232 cycles | 232 cycles | blocks | model |
| Cold lock at 25 MHz (stretch, <= 512 cycles) | 360 cycles | 348 cycles | 364 cycles | blocks | model |
| Relock from standby after 30 C drift (<= 256 cycles) | 104 cycles | 76 cycles | 96 cycles | blocks | model |
| Settling run locked at 200 MHz (1) | 1 | 1 | 1 | loop, settling run | schematic, behavioural rings |
| Transistor run: right count, PD sign and edges (1) | 1 | 1 | 1 | loop, transistor run | schematic |
| Static phase error (<= 40 ps) | 16.7 ps | 25.2 ps | 9.4 ps | loop, sweep | schematic |
| Model against settling run (<= 20%) | 25 % (pending) | 9.9 % | 8.1 % | loop, settling run and model | schematic and model |
| Core power at 200 MHz (<= 3 mW with the logic) | 1.18 mW |  |  | loop, transistor run | schematic |
| clk_out duty at 200 MHz (47 to 53%) | 50.2 % | 50.2 % | 50.0 % | duty | schematic |
| clk_out duty at 50 MHz (47 to 53%) | 49.9 % | 49.9 % | 50.0 % | duty | schematic |
| ccdc miscounted codes (0) | 0 | 0 | 0 | ccdc | schematic |
| Overrun missed windows (0) | 0 | 0 | 0 | overrun | schematic |
| Overrun false windows (0) | 0 | 0 | 0 | overrun | schematic |
| Standby power (<= 50 uW) | 10.7 uW |  |  | standby | schematic |
| Runt pulses over four parks and wakes (0) | 0 |  |  | standby | schematic |
| Logic bench failed required cases (0) | 0 cases |  |  | logic | RTL in Icarus with the model |
| Logic bench required cases | 16 cases |  |  | logic | RTL in Icarus with the model |
| Unknown outputs after reset (0) | 0 bits |  |  | logic | RTL in Icarus |
| Code step, edge outside its span (<= 15 ps, project row) | 100 ps (pending) | 137 ps (pending) | 22.7 ps (pending) | code_step | schematic |
| Code step, narrowest pulse (>= 30%, project row) | 44.8 % | 42.6 % | 48.8 % | code_step | schematic |

Mismatch samples at typical (fixed seeds, same run): static phase error 11.2 to 18.9 ps over five samples (each
sample holds count 2, coarse 8, fine 16, measures its own skew there and its own fine table, and sweeps four codes
either side of its own zero-skew code, fine 17 to 21), ccdc miscounted codes 0 in all ten, and `clk_out` duty 49.7
to 51.1% at 200 MHz and 49.4 to 50.4% at 50 MHz over ten, which also meets the 48.5 to 51.5% stretch rows.

The model agreement is missed at typical (doc/notes/model-agreement-slow.md). The model now takes the detector's
flip after decisions of each sign, and it settles at cycle 45, 45 and 33 against the settling run's 36, 44 and 32.
At typical both traces take one more 4 LSB step near zero. The model's lands at −33.4 ps, just outside the 4 LSB
window of 33 ps, and the run's at −28.1 ps, inside it. The code-step rows are judged in bypass at 400 MHz at coarse
14 to 15 (typical and slow) and 11 to 12 (fast), where the single bank's limit shows (doc/notes/select-bank.md).

The fine line is the first drawn block (layout/fine_line.tcl, Magic with the kit's device generators,
41.1 by 11.0 um, 450 um²). `signoff run signoff/fine_line.toml` in the `.ci/run` of commit 5a056c2 ended SIGNOFF PASS:
DRC, LVS (136 devices), extraction with 68 fF of wiring, the planted layout fault caught by LVS, and its rows on
the extracted line in the `fine` bench, where the select bank's last settling
stages drive it and its coarse line buffer loads it. Every bench of signoff/narix.toml simulates the extracted
line (capacitance only) in its place.

| Row (limit) | typ | slow | fast | Run | Source |
|---|---|---|---|---|---|
| Fine range over coarse step, drawn line (>= 1.2; project row >= 2.1) | 2.20 | 2.18 | 2.36 | fine | extracted layout |

![Fine line layout](doc/fine_line_layout.png)

The logic was taken through the stock OpenROAD flow for ihp-sg13g2 by the `flow` bench (`python3 -m narix.flow`,
also `make flow`), with `clk_div` at 10 ns, `pclk` at 5 ns, `pd_late` and `overrun` launched from the falling
400 MHz reference edge, and a 5% derate. The figures below are from the routed layout of that run at commit
dad2011 (doc/notes/logic-flow.md), and the `.ci/run` of 5a056c2 printed the same; the power uses the activity of a gate-level Icarus run of 2,000 `clk_div`
edges of tracking at 50 MHz.

| Row (limit) | Value | Run | Source |
|---|---|---|---|
| Routing violations of the logic (0) | 0 | flow | routed layout |
| Setup slack, slow and fast, 5% derate (>= 0) | +0.042 ns (slow +0.557, fast +0.940, tree insertion 0.958 ns against a 1.0 ns bound) | flow | routed layout |
| Hold slack, slow and fast, 5% derate (>= 0) | +0.108 ns (slow +0.259) | flow | routed layout |
| Logic power at a 50 MHz `clk_div` (stretch, <= 0.6 mW) | 1.36 mW (missed; under the 1.6 mW ceiling) | flow | routed layout, gate-level activity |
| Core and logic at 200 MHz (goal, <= 3 mW) | 2.54 mW (1.18 + 1.36) | loop and flow | schematic and routed layout |

The model's cold-lock figure is the worst over 16 input phases and both starting `invert` states; relock is
lock, standby, 30 °C of drift (both ways at typical, inward at the extremes) and wake. The loop bench's settling
run (behavioural rings and counters, every other block on transistors, the RTL controller in d_cosim) starts
16 LSB from the zero-skew code found by a held-code run of the whole core. In the run of 5a056c2 the
co-simulation reported 46, 71 and 42 time reversals at typical, slow and fast, the largest 15.4 ps (a run fails at
20 ps).

The detector's sampler holds its last decision over a band of skews: the sweep flips at different codes up and down,
and the static phase error includes the band. The bbpd bench bisects the flip after four decisions of each sign as
well as from reset (at typical +7.5 ps after decisions of `late` high and -4.5 ps after decisions of `late` low,
against +1.1 ps from reset; `signoff sim signoff/narix.toml bbpd --corner typ`, schematic), and the model's detector flips where its last decision puts it
(doc/notes/bbpd-hysteresis.md). Stepped 0.05 ps across both flips, `late` was within 0.0007%, 0.0002% and 0.00001% of a rail 1.25 ns after
the retiming edge at slow, typical and fast (project row `bbpd_rail`, `signoff sim signoff/narix.toml bbpd --corner
C` at commit 8e9a15c, schematic).

Deterministic jitter: with the codes held at typical, the `clk_out` period pattern at the `clk_div` rate is
0.02 ps peak to peak and the period spread 0.04 ps (`dj_pp_ps`), from `signoff sim signoff/narix.toml clk_pattern
--corner typ` on the schematic with ideal supplies (doc/notes/clk-div-pattern.md). Before div4 had its own clock
buffer the pattern was 15.9 ps peak to peak. Random jitter is not estimated yet.

Not yet built, each listed with its reason in `signoff/pending`: the random jitter estimate, the datasheet and the
count sweep. The stretch row of the logic's power is missed and listed there too. The code-step edge row stays open after three attempts: with one select bank the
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
calls. On this machine's 8 cores the recorded run of 5a056c2 took 59 minutes: 49 minutes of specification check
and 9 of faults, about 430 core-minutes of user CPU, with the logic flow inside it. doc/notes/ci-time.md
has the time by bench and what would cut it. `make loop-full` records the whole-transistor settling run in `runs/`; it takes about an hour and
is not part of CI. `make crossings` runs each block bench and the blocks bench once at the corner crossings (slow
and cold, fast and hot at low supply, passives against transistors) through `signoff sim` on
`signoff/crossings.toml`, so signoff prints every row's verdict there, and keeps what it printed in
runs/crossings.md. It should take about 20 minutes on three cores and is not part of CI either.

While working on one block: `signoff sim signoff/narix.toml BENCH --corner typ`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by `make netlists` |
| `spice/` | one hand-written subcircuit a block, and `narix_core.sp` above them |
| `benches/` | block benches, the loop harness, the behavioural cells and the d_cosim wrappers |
| `rtl/` | `narix_ctrl` in SystemVerilog |
| `narix/` | the bench commands (`narix.bench`), ngspice runner, loop runs, phase-domain model, logic bench and measurement code |
| `tests/` | pytest tests, the RTL benches, test inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the controller, the design review table and design notes |
| `runs/` | recorded runs |
