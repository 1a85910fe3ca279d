# Select bank

The coarse and fine selects reach the lines through spice/select_bank.sp, so that an edge meets one code version
in both lines across a carry. The fine line now runs ahead of the coarse line:

- Every combiner edge loads the fine code into 31 latches and the coarse code into the 32 latches of its own
  polarity, through pulses made from `comb_out` by the rising and falling pulse generators.
- The fine settling delay (22 inverters) holds the edge back until the fine selects have settled, even when the
  controller's code moves during the pulse. The fine latches and the latches of each polarity close through the
  same gates, so they take the same code version.
- As the edge leaves the fine line, a second pulse loads the 32 coarse select latches from the latches of its
  polarity, through a mux that follows `fine_out`. Those hold the edge's code for a whole period, so the next
  edge of the other polarity cannot replace it first (finding 15).
- The coarse settling delay (16 inverters) holds the edge back until the coarse selects have settled.

The edge before the one that loads a carry has half a period, less the coarse settling delay, to pass its turning
cell, which is the architecture's limit for a register pair.

The bank has 127 latches (`nx_ccdc_latch`) and 32 muxes (`nx_comb_mux2`). It adds its two settling delays to the
fixed delay, and the model takes them from the `select_bank` bench (`t_fine_rise` and the like).

## Failures on the way

- A single bank loaded by the combiner edge, with the coarse copy loaded at the fine output, passed 200 MHz.
  At 400 MHz the coarse copy read a code that the next combiner edge had already replaced, because the fine
  settling delay, the fine line and the second pulse together pass half a period. That is finding 15 again,
  turned round. The coarse code is now kept by polarity.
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
- Inside a long subcircuit call, ngspice read the node vdd as the parameter vdd once the deck held any other
  `.param`, and the bank ran at about 0.75 V from its inputs. The bank takes its supplies first.

## Results

The `select_bank` bench (blocks bench at typical, schematic with the extracted fine line) gives settling delays of
0.63 ns ahead of the fine line and 0.44 ns ahead of the coarse line, before the coarse chain grew by two stages,
and shows the code moving across a carry. A scratch deck of the bank alone with inverter loads, at the three
corners, put the fine selects 71 to 141 ps and the coarse selects 19 to 25 ps ahead of their edges.

The code-step bench at typical (`python3 -m narix.code_step` with signoff's typical header, extracted fine line)
gave, as the first attempt with the bank:

| Case | Rise outside | Fall outside | Narrowest pulse |
|---|---|---|---|
| count 2, invert 1, coarse 12 | 11.4 ps | 4.9 ps | 49.2% |
| count 3, invert 0, coarse 13 | 35.1 ps | 8.0 ps | 49.3% |
| bypass, invert 0, coarse 20 | 72.2 ps | 27.8 ps | 46.7% |

Without the bank the same lines put edges 103 to 111 ps outside (doc/notes/code-step-bench.md). What is left:

- At count 3 the edges scatter about ±16 ps round their places, which is the coarse cell's own figure for an edge
  that meets a move inside the moving cell. The slow deselect of the old turning cell is still falling when the
  next edge reaches it, because the bank changes the coarse selects only about 0.7 ns ahead of that edge at
  coarse 13.
- In bypass at coarse 20 the edge before a carry reaches its turning cell only about 80 ps before the coarse
  selects change, which leaves no room for the cell's own make-before-break.

The next steps are a faster latch (about 100 ps from pulse to select at typical now), which shortens both settling
delays, and a deselect that settles within the coarse settling delay.

## Cost

The bank adds about 1.1 ns to the fixed delay at typical, 127 latches and their pulses to every transistor run,
and its share of the core power.
