# Code bank misses a rising bit on a slow strobe at fast

With the core's wire estimates on the nets between blocks, the code bank no longer takes a bit that rises at the
fast corner. div4 now drives `clk_div_b` with an nx_inv_8.

## What failed

- `signoff sim signoff/narix.toml overrun --corner fast --samples 0` (commit af61df5, schematic) found no window
  with an overrun, so both overrun rows were not measured. `q1` and `q3` never rose after `count` stepped to 11:
  at each strobe they lifted to 0.25 V and fell back, and the cells kept counting 1. Typical and slow passed.
- `signoff sim signoff/narix.toml code_bank --corner fast --samples 0`, with the strobe driven as div4 drives
  `clk_div_b` (an nx_inv_2 and an nx_inv_4, the overrun window and 14.4 fF on the net), gives `q_ok` = 0.
  Typical and slow give `q_ok` = 1 with `t_cq` 321 and 374 ps.

## Cause

nx_tspc_dffk holds `y` low with an n keeper gated by `qn`, through the clocked n device. When a 1 is written,
`qn` is high at the rising strobe, so the keeper discharges `y` while the third stage pulls `qn` down. The
floorplan puts 14.4 fF of wire on `clk_div_b`, and with the window's strobe input the nx_inv_4 of div4 gives a
rising edge of about 120 ps at fast (−40 °C, 10 to 90%, read on the 20 ps steps of the run). On that edge the
keeper wins: `qn` gets down to 0.59 V while `y` falls, the falling `y` pulls `qn` back high, and the bit stays 0. With the same deck and no wire on `clk_div_b` (about
100 ps) the bit is taken, so the margin was small before the wire was added.

## Fix

In a copy of the failing fast deck, `clk_div_b` was driven by an nx_inv_8 in place of the nx_inv_4 of div4's
last stage. The edge fell to about 60 ps and `q1` rose to the rail at the first strobe after `count` moved. The
same change is now in spice/div4.sp (`xbuf4`), and the code_bank bench drives its strobe the same way. At fast,
`signoff sim signoff/narix.toml code_bank --corner fast --samples 0` gives `q_ok` = 1 with `t_cq` 184 ps, and the
overrun bench at fast meets both rows (0 missed and 0 false windows), on the merge of the wire estimates and the
bench loads (schematic). A smaller keeper in nx_tspc_dffk is the other way, but it also holds the
detector's retiming flop, so it would move `pd_late` as well.
