# Select bank

The coarse and fine selects reach the lines through spice/select_bank.sp, so that an edge meets one code version
in both lines across a carry. The fine line runs ahead of the coarse line:

- Every combiner edge loads the fine code into 31 latches and the coarse code into 32 more, through one pulse
  made from `comb_out` by a rising and a falling pulse generator. All 63 latches close at the same gate, so they
  take the same code version.
- The settling delay (20 inverters) holds the edge back until the fine selects have settled, even when the
  controller's code moves during the pulse.
- The coarse selects have settled long before the edge leaves the fine line. Two inverters buffer `fine_out`
  into the coarse line.

The edge before the one that loads a carry has half a period, less the settling delay and the fine line, to pass
its turning cell in the coarse line. That is the limit the architecture gives for one bank: every code at
200 MHz, and at 400 MHz only the lower coarse codes.

The bank has 63 latches (`nx_ccdc_latch`), 584 transistors in all. It adds its settling delay and the coarse
line buffer to the fixed delay, and the model takes them from the `select_bank` bench (`t_fine_rise`,
`t_coarse_rise` and the like).

## Loading only a settled word

The controller registers its select word on `clk_div`, holds it for the whole `clk_div` period and toggles
`sel_ready` on the same edge. In the bank, `sel_ready` passes two kit flops (sg13g2_dfrbpq_1) clocked at the end of
every pulse, and a third flop marks the toggle as taken. Only the pulse after a toggle has passed both flops opens
the latches, through a NAND that takes the place of each pulse generator's inverter, so the gate adds no stage to
the pulse path. The flops' clock is the NOR of the two pulses with its low phase stretched by four inverters,
because the bare pulse was too short for the third flop at typical. The core clears the flops with `sleep_n`.

| Cost | |
|---|---|
| Devices | 130 transistors more (three flops, an XNOR, a NOR, a NAND, six inverters, two NANDs in place of two inverters), 714 in all |
| Latency | the word reaches the lines at the third combiner edge after it reaches the bank, one to one and a half reference periods later than a load at every edge |
| Power | the 63 latch gates and their 282 um of pulse wire switch once a `clk_div` period in place of at every combiner edge (an eighth as often); the three flops clock at every combiner edge |
| Settling margin | the last fine select settles 101.3, 153.0 and 70.8 ps before its edge enters the fine line at typical, slow and fast (129.7, 190.4 and 95.7 ps before) |

The settling margins are from `signoff sim signoff/narix.toml select_bank --corner C` (schematic) on the bank with
the ready flops; the NAND in each pulse path takes 25 to 37 ps of that margin. The bench now moves `ready` with
the word at 7 ns and checks that the bank still holds the old word after the two combiner edges that follow (8 and
10.5 ns) and the new word after the third (13 ns), which row `select_bank_load_edge` reads at every corner. A copy
of the bank with the last flop and the gate fed from the first flop (tests/faults/select_ready_one_flop.patch)
loads at 10.5 ns and fails that row. The second flop is there for metastability, which a transient does not
show, so the row reads the load edge that the two flops set.

With the bench as the core (selects and `ready` from kit flops over their routes, `clk_out` into the tree, the
replica and the detector buffer; commit d358a9e, same command) the margins are 92.1, 142.7 and 62.6 ps at typical,
slow and fast and 137.8 ps at slow and cold (doc/notes/select-bank-bench-as-core.md). The flops write each latch
through its route, which takes about 9 ps from the margin against ideal sources. Row `settle_margin` holds it at
50 ps or more.

At power-up the flops start at random, so the first load comes within two `clk_div` periods, and a core woken from
standby starts with them cleared. The benches with static codes toggle `ready` every reference period (loop
harness) or from a kit flop on `clk_div` (duty, standby, clock pattern), as the logic does.

## The first bank, with a register pair

The first bank kept the coarse code by polarity: 32 latches loaded at rising combiner edges, 32 at falling ones,
and 32 select latches loaded through 32 muxes by a second pulse as the edge left the fine line, behind a second
settling delay of 16 inverters. It had 127 latches and 32 muxes, 1366 transistors, and added 1.1 ns to the fixed
delay at typical. It made the core's transistor runs about twice as long (the settling run by more, since its
cells are behavioural) and pushed CI past two hours on this machine (doc/notes/ci-time.md). It still missed the
code-step row in bypass at 400 MHz, so we went to the single bank that the architecture names as the cheaper
candidate.

## Failures on the way

- A single bank loaded by the combiner edge, with the coarse copy loaded at the fine output, passed 200 MHz.
  At 400 MHz the coarse copy read a code that the next combiner edge had already replaced, because the fine
  settling delay, the fine line and the second pulse together pass half a period. That is finding 15 again,
  turned round. The first bank then kept the coarse code by polarity. The present bank has no copy: the coarse
  selects load straight from the controller's code at the combiner edge.
- The first pulse generator (five inverters into a kit XNOR, then inv_4 and inv_8 into 63 latches) gave a runt of
  0.6 V that opened no latch, so the code never moved. An XNOR of `comb_out` against a copy four stages later was
  no wider. Separate rising and falling pulses from nx_nor2_1, each into inv_2 and inv_8, swing fully; the fine
  latches take their NAND.
- A settling chain with an odd number of inverters inverted `fine_in`. Both chains have an even count.
- nx_nor2_1 takes its output last (a b y), unlike the kit's XNOR (Y A B); the first netlist had it the kit's way.

- The XNOR pulse of the second stage swung fully at a falling `fine_out` edge and gave a 9 ps runt at a rising one,
  so every rising edge kept the coarse code of the falling edge before it and landed one coarse step off. The
  second stage now makes its pulse the same way as the first.
- Each polarity's pulse closed two gates earlier than the fine latches' pulse, so a code that moved between the
  two closings reached the fine line and not the coarse latches. Each polarity's pulse now passes a NAND and an
  inverter matching those of the fine pulse.
- With the single bank, pulse generators three inverters wide gave the 63 latch gates a runt of 0.27 V, and no
  code moved. Five inverters, as before, give a pulse of 133 ps that swings fully, 265 ps after the combiner edge
  at typical. The settling delay grew from 16 to 20 inverters to outlast it and the latch.
- Inside a long subcircuit call, ngspice read the node vdd as the parameter vdd once the deck held any other
  `.param`, and the bank ran at about 0.75 V from its inputs. The bank takes its supplies first.

- The first ready flops were clocked by the NOR of the two pulses alone. At typical the rising edge's pulse held
  that clock low for too short a time, so the third flop missed the end of the first load and the bank loaded
  again at the next combiner edge, on the word that had moved meanwhile. Four inverters now stretch the clock's
  low phase by about 100 ps.
- With their reset tied off, the ready flops came out of the operating point at 1 at slow and at 0 at typical, so
  at slow the bench's first toggle of `ready` (0 to 1) made no load and the bank held no code until the word
  moved. The core now clears them with `sleep_n`, the bench clears them until 0.1 ns, and benches whose core never
  sleeps toggle `ready` every reference period or at every `clk_div` edge, so a first toggle that the flops do
  not see is followed by one that they do.
- The loop bench's fine sweep held each code one reference period. The bank takes a code two to three combiner
  edges after its toggle, later than the next switch, so the sweep now holds each code two periods, toggles
  `ready` with every switch and checks the bank's fine outputs at the edge that it measures.
- The kit flop of the benches' `ready` toggle was first written without its reset pin, and ngspice stopped with
  too few parameters for sg13g2_dfrbpq_1.

## Results

The `select_bank` bench (`signoff sim signoff/narix.toml select_bank --corner typ,slow,fast`, schematic with the
extracted fine line) gives a settling delay of 580, 819 and 422 ps at typical, slow and fast, 60, 84 and 44 ps
through the coarse line buffer, and shows the code moving across a carry at every corner. The pulse opens the
latches 265 ps after the combiner edge at typical and lasts 133 ps. These figures are without wire estimates.

With the wire estimates of doc/floorplan.md and a separate driver for `pulse_n` (commit 6f990da, same bench and
command), the settling delay is 654, 924 and 472 ps, the coarse line buffer 71, 100 and 52 ps, and the last fine
select settles 129.7, 190.4 and 95.7 ps before its edge enters the fine line (`settle_margin_ps`, see
doc/notes/select-bank-pulse-load.md).

The code-step bench at typical (`signoff sim signoff/narix.toml code_step --corner typ`, schematic with the
extracted fine line, bypass carry at coarse 14 to 15), against the first attempt with the register pair:

| Case | Single bank: rise, fall outside | Narrowest pulse | Register pair: rise, fall outside |
|---|---|---|---|
| count 2, invert 1, coarse 12 | 21.8, 13.5 ps | 49.0% | 11.4, 4.9 ps |
| count 3, invert 0, coarse 13 | 25.0, 1.2 ps | 49.1% | 35.1, 8.0 ps |
| bypass, invert 0 | 96.7, 100.3 ps | 44.8% | 72.2, 27.8 ps (coarse 20) |
| bypass, invert 1 | 97.4, 99.1 ps | 45.3% | |

The figures of the single bank are judged from one edge before the first switch and one after the last. With two,
the count 3 case took the combiner's start-up edge as a place and put the old rising place 570 ps off.

- In bypass at 400 MHz the edge before a carry enters the coarse line about 0.9 ns after the combiner edge before
  it and is still ahead of its turning cell at coarse 14 when the bank moves the selects, 365 ps after the next
  combiner edge. This is the single bank's limit in the architecture, and it is worse than the register pair's,
  whose second copy moved the coarse selects later.
- At 200 MHz edges land up to about 20 ps off their places after a carry. The fine selects are still settling when
  the first edge after a switch enters the fine line (third attempt, below).

In the `.ci/run` of f4237d9 the bench gave, as its worst case at each corner, 100 ps at typical and 137 ps at slow
(bypass at coarse 14 to 15) and 22.7 ps at fast (bypass at coarse 11 to 12), with the narrowest pulse 42.6% at
slow. At slow the count 3 case also put a falling edge 89.5 ps out.

`code_step_edge` stays pending with three attempts (see below).

## Third attempt: the timing of the selects

We probed the code-step bench at typical (copies of its decks with more nodes written, schematic with the extracted
fine line) and then varied the pulse and the settling delay.

- **Bypass at 400 MHz, coarse 14.** An edge enters the coarse line 1.38 ns after its combiner edge: 0.59 ns of
  settling delay, 0.73 ns of fine line at fine 30 and 65 ps of buffer. It reaches the forward node of cell 14 0.85 ns
  later. That is 0.99 ns after the next combiner edge, whose latches move the selects about 0.48 ns after it. The
  edge before a carry is therefore 0.5 ns short of its turning cell.
- **Count 2 at 200 MHz.** The scatter of about 20 ps is the fine selects settling late. A select latch output
  crosses mid-rail 164 ps after the pulse opens and only 158 ps before its edge enters the fine line. The first edge
  after a switch then takes 703 ps in the fine line where the settled code gives 725 ps, or 642 ps where it gives
  630 ps. Later edges are on their places.

A later select helps the first case and hurts the second. We tried a longer settling delay, and a pulse made of two
NAND gates straight from `comb_out` that opens the latches two gates sooner:

| Variant | Count 2, typical | Fast: count 2, count 3 | Fast: bypass, invert 0 and 1 |
|---|---|---|---|
| present bank (20 stages, NOR pulse) | 21.8 ps | 22.0, 18.5 ps | 17.3, 22.7 ps |
| 24 stages | 9.4 ps | | |
| 28 stages | 4.5 ps | | |
| NAND pulse, 20 stages | 16.0 ps | 14.5, 20.8 ps | 37.6, 38.5 ps |
| NAND pulse, 22 stages | 10.5 ps | | 3.8 to 43.8 ps |
| NAND pulse, 24 stages | 6.3 ps | | 3.7 to 38.0 ps |

Each figure is the largest distance of an edge outside its span, from the bench's own judge. The NAND-pulse
variants, the only ones run at fast, put the bypass there past the limit, because the selects then move before the
edge ahead has passed its turning cell. The longer settling delays alone were not run at fast; they hold the edge
back by 28 ps a stage at typical, which takes the edge ahead further into the same window. At 400 MHz the window between that edge and the settling of the next one's
selects is closed at the codes the bypass needs, at every corner. We kept the present bank.

A bank that meets both would time each coarse select by the edge itself. Each cell's select would be loaded as the
edge passes a cell or two ahead of it, from a code kept for each edge polarity, so that it moves after the edge
ahead has turned and before the next edge arrives. That is 32 more latches with their pulse generators in the
coarse line and 64 latches for the two codes, about three times the present bank. Every core run would carry it,
on a machine where CI already takes 96 minutes of its 120.

## Cost

The bank has 584 transistors against 1366, and adds 0.64 ns to the fixed delay at typical against 1.1 ns (0.73 ns with the wire estimates). The duty
bench at typical took 477 s of CPU against 609 s with the register pair, and the settling run of the loop bench at
typical about 36 minutes of CPU; with the register pair it ran past its 60-minute limit in the CI run of b09695f.
