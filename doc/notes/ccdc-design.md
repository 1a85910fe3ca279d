# Cycle-controlled delay cell (ccdc)

## Design

A rising edge on `trig` clocks the start flop (`sg13g2_dfrbpq_1`, D tied high), and `run` enables a NAND-gated ring of one NAND2 and four inverters. Ring node r2 is buffered into two copies of the counter clock: `ck` for bit 0 and the upper clock gate, and `ckm` for the done flop alone. The code is held in six static latches that are transparent only while the cell is idle, so a code change during a count is never seen.

The six TSPC flops of the counter clear to zero while the cell is idle. Their outputs `s` are read through pass-gate muxes as v = (s == k), where k is the latched code, so in v the count starts at the complement of the code (63 - N) and counts up. After N rising edges of `ck` it is all ones. The step into all ones is always 62 to 63, which changes bit 0 alone, so the match has the same timing at every code and never waits on a carry.

- Bit 0 toggles on every edge of `ck`.
- Bits 1 to 5 form a synchronous counter on `uck`, which is `ck` gated by a latch that holds v0 while `ck` is high. `uck` rises only on the edges where v0 falls, so the toggle enables of bits 2 to 5 have two ring periods to settle.
- The match is `miss = nand(v0, rest)`, where `rest` combines v1 to v5 a full ring period ahead of the last step. v1 comes from its own mux so that it carries no other load.
- The done flop samples `miss` on the next edge of `ckm`. `done` resets the start flop through a NOR2 with `rst`, `run` falls, the ring stops, and the counter and the done flop are cleared. `done` falls about 410 ps after it rose (typical) and the cell is idle.

The done flop has its own clock buffer because the clock load of bit 0 depends on its state. With the done flop on `ck`, odd and even codes differed by 10 ps and the count steps alternated between 462 and 453 ps at typical (doc/notes/ccdc-parity-step.md). With `ckm` the steps from code 1 to 8 lay within 0.4 ps of each other at typical with an 8 ps step. In the ccdc bench of the `.ci/run` of 5a056c2, at a 28th of the ring period, they lie within 0.5 ps at typical and 1.2 ps at slow and fast.

| Port | Direction | Use |
|---|---|---|
| `trig` | in | rising edge starts a count |
| `rst` | in | standby: ring stopped, counter cleared, `done` and `overrun` low |
| `c0` ... `c5` | in | count code, `c0` is the LSB, taken while idle |
| `done` | out | rises t0 + N*Tr after `trig`, pulse 150 ps to 1 ns |
| `overrun` | out | set by a trigger that finds the cell busy, cleared by a trigger that finds it idle or by `rst` |
| `vdd`, `vss` | supply | |

Code 0 is not used with the count active. It starts the count at all ones and gives `done` on the first counter edge, one Tr before code 1.

## Edge count

`done` rises on the (N + 1)-th rising edge of the counter clock after the trigger. The N-th edge brings the count to all ones, and the done flop takes the match on the following edge of `ckm`, which is the same ring edge as that of `ck`. Every edge counts from the first. `ck` is high while the cell is idle, the first ring edge on r2 after `run` rises is a fall, and the flops leave reset while `ck` is high, so no edge is lost or gained at the start. The delay is therefore t0 + N*Tr, where t0 holds the start of the ring, the one extra ring period and the done flop.

A check of the count in a transistor run must count the rising edges of `ck` from the trigger up to and including the `ck` edge just before `done` rises, and expect N + 1. `ckm` has no separate timing to count against.

The earlier cell also gave N + 1 edges, for a different reason. It sampled its compare on `ckd`, a copy of ring node r1 about 0.28 Tr after the counter edge, and the compare took about 0.97 Tr to settle, so each sample saw the count of the edge before.

## Timing

Slack of the two paths that set the count, from short single-code runs of the schematic (decks of benches/ccdc.sp cut to one code, 10 ps step). The done flop figures are for code 1, whose v0 comes through one more inverter than that of code 2.

| Path | slow | typ | fast |
|---|---|---|---|
| Ring period | 676 ps | 456 ps | 323 ps |
| Done flop input ready before the sample edge | 212 ps | 134 ps | 93 ps |
| Next count at the done flop input after the sample edge | 261 ps | 186 ps | 135 ps |
| Upper counter input ready before the next `uck` edge (code 2) | 437 ps | 263 ps | 178 ps |

## Leaf cells

| Cell | Ports | Content |
|---|---|---|
| `nx_ring_inv` | a y vdd vss | ring inverter, n at L = 0.26 um, p at 0.13 um |
| `nx_ring_nand2` | a b y vdd vss | ring NAND2, enable on `a` |
| `nx_ccdc_dff` | clk d rst rstb q qb vdd vss | TSPC D flop with clear, q = not d at the clock edge |
| `nx_ccdc_latch` | d en enb k kb vdd vss | static latch, transparent while `en` is high (code latches and the clock gate) |
| `nx_ccdc_xnor` | q qb k kb e vdd vss | pass-gate mux, e = k while q is high and kb while q is low |

## Time step

The bench ran at typical with maximum steps of 20, 10, 8, 7.5 and 5 ps. t0 and tr move with about the square of the step.

| Max step | tr | t0 | tr against 5 ps | t0 against 5 ps | CPU |
|---|---|---|---|---|---|
| 20 ps | 460.63 ps | 879.34 ps | +5.41 ps (1.19%) | +8.53 ps | 88 s |
| 10 ps | 456.33 ps | 872.79 ps | +1.11 ps (0.24%) | +1.98 ps | 135 s |
| 8 ps | 455.80 ps | 871.75 ps | +0.58 ps (0.13%) | +0.94 ps | 145 s |
| 7.5 ps | 455.68 ps | 871.64 ps | +0.46 ps (0.10%) | +0.83 ps | 149 s |
| 5 ps | 455.22 ps | 870.81 ps | | | 235 s |

8 ps is the largest step that holds both within 1 ps and 0.2% of the 5 ps figures, so the bench uses a 57th of the ring period: 8 ps for the first run at every corner, and for the code sequence a 57th of the period measured in the first run (about 8 ps typical, 12 ps slow, 5.7 ps fast). The old 20 ps step made tr 1.2% long. CPU times are user seconds of ngspice on a machine shared with other runs.

The bench now takes a 28th of the ring period (16 ps at typical), because it runs about 30 times in CI (in the
blocks bench at every corner and drift temperature, in the loop bench's tables and in the ccdc rows) and CI had
outgrown its two hours. At typical that gave t0 5.3 ps and tr 0.65% above the 57th (t0 877.1 against 871.7 ps, tr
458.7 against 455.8 ps) for 175 s of CPU against about 290 s on the same loaded machine. The core's own runs
take 20 ps, which makes their rings 1.2% slow against 5 ps, so the tables now sit nearer the core runs they
predict. The count rows allow half a ring period and do not move.

## Results (benches/ccdc.sp, schematic)

Run with `signoff sim signoff/narix.toml ccdc --corner typ,slow,fast --samples 0`. The ccdc bench of the `.ci/run`
of 5a056c2, at a 28th of the ring period, gave:

| Figure | slow | typ | fast |
|---|---|---|---|
| tr | 680.6 ps | 458.7 ps | 323.8 ps |
| t0 | 1.263 ns | 0.877 ns | 0.625 ns |
| d_1 | 1.943 ns | 1.336 ns | 0.949 ns |
| d_4 | 3.985 ns | 2.713 ns | 1.921 ns |
| d_63 | 44.14 ns | 29.78 ns | 21.02 ns |
| width (code 4) | 608 ps | 411 ps | 292 ps |
| count_err | 0 | 0 | 0 |
| miscounted_codes | 0 | 0 | 0 |
| p_200 (code 4) | 0.366 mW | 0.415 mW | 0.472 mW |

At a 57th of the ring period (8 ps at typical), before commit f4237d9, the same bench gave:

| Figure | slow | typ | fast |
|---|---|---|---|
| tr | 676.3 ps | 455.8 ps | 321.5 ps |
| t0 | 1.256 ns | 0.872 ns | 0.621 ns |
| d_1 | 1.932 ns | 1.328 ns | 0.943 ns |
| d_4 | 3.961 ns | 2.695 ns | 1.908 ns |
| d_63 | 43.87 ns | 29.59 ns | 20.87 ns |
| width (code 4) | 606 ps | 408 ps | 288 ps |
| count_err | 0 | 0 | 0 |
| miscounted_codes | 0 | 0 | 0 |
| p_200 (code 4) | 0.366 mW | 0.415 mW | 0.471 mW |

Ten mismatch samples at typical, run with `signoff sim signoff/narix.toml ccdc --corner typ --samples 10`
(schematic): `miscounted_codes` and `count_err` are 0 in every sample, over codes 1 to 8, 15, 16, 31, 32 and 63. In
the `.ci/run` of 5a056c2 tr lies between 451.0 and 465.2 ps (nominal 458.7 ps), t0 between 869.2 and 890.0 ps, and
d_63 between 29.30 and 30.19 ns. At a 57th of the ring period the samples gave tr from 448.2 to 462.2 ps (nominal
455.8 ps), t0 from 863.9 to 885.6 ps and d_63 from 29.11 to 30.00 ns.

The bench takes 130 ns of simulated time. A run took about 140 CPU seconds at a 57th of the ring period on a shared
machine, and takes about 175 s at a 28th on a loaded one (Time step above).

## Power

At typical, 200 MHz and code 4 the cell takes 0.415 mW, against 0.452 mW for the earlier cell (10 ps step). The split below comes from a copy of the cell with one supply a group (code 4 at 200 MHz, 10 ps step).

| Group | Current |
|---|---|
| Ring | 57 uA |
| Clock buffers and clock gate | 95 uA |
| Counter and done flops | 123 uA |
| Muxes, toggle and match logic | 30 uA |
| Code latches and `idle` | 9 uA |
| Start, overrun and clear | 28 uA |

The input stage p devices of `nx_ccdc_dff` went back from 2 um to 1 um, since no input of the new counter is late. That and the smaller clock buffers took about 30 uA.

## Open points

- Power is still above the 0.25 mW of the plan's budget. The flops and their clocks are two thirds of it.
- At the slow corner a trigger 250 ps after `done` fell was ignored by the start flop, whose reset had been released only 145 ps before (doc/notes/ccdc-bench-retrigger.md). The loop's recovery time of width + 0.25 Tr is shorter than that.
- The bench checks the count at codes 1 to 8, 15, 16, 31, 32 and 63. Every other code has the same last step, and the carries into each upper bit are crossed by code 63.
