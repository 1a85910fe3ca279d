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

TABLE

## Using it

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, xschem, Icarus
Verilog and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. Until
then `signoff run` ends with SIGNOFF OPEN, and every open item is listed with its reason in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make typ     # the main job: the loop bench at the typical corner
make test    # the tests: pytest, the RTL benches, signoff run and the pending list
```

`make loop-full` records the whole-transistor settling run in `runs/`. It takes about an hour and is not part of CI.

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
