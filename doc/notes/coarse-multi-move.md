# Coarse moves of several cells

The coarse line takes its 32 selects as a thermometer code, and an edge turns in the lowest cell whose select is
low (the turning cell). A one-cell move is make-before-break through the slow deselect of that cell. A move of
two or more cells would switch the old turning cell and the newly opened section at once, which is the pulse of
review finding 14, so `narix_seq` now sends it as two words on consecutive `clk_div` edges:

| Move | First word | Second word |
|---|---|---|
| up, a to b | thermometer(b) with bit a cleared | thermometer(b) |
| down, a to b | thermometer(a) with bit b cleared | thermometer(b) |
| one cell | thermometer(b) | none |

Going up, the first word opens the pass selects of cells a+1 to b−1 while cell a still turns, and the second
sets cell a to pass. Going down, the first word turns cell b and the cells beyond it go idle, and the second
clears their selects. The bank loads each word at every combiner edge, so the opened section holds its selects
for a whole `clk_div` period before the turn moves. For example, coarse 0 to 16 gives `0x0000fffe` and then
`0x0000ffff`, and 16 to 8 gives `0x0000feff` and then `0x000000ff`.

## Moves that arrive early

The search waits after each move, but a restart, a change of `bypass`, override or `load_track` can move coarse
on the very next edge, and a tracking carry can follow a load. The next word is therefore built from the word
in force, not from `coarse`. With t the turning cell of `coarse_sel` and c the code wanted, the logic takes
thermometer(max(t, c)) with bit min(t, c) cleared, and once that is already the word in force it takes
thermometer(c). From any word this reaches thermometer(c) within two edges, and no change alters more than one
select at or below the higher of the two turning cells.

## Search wait

A search decision falls on the second `clk_div` edge after a move, 8 reference cycles later, and the
architecture asks for a PD sample at least 6 reference cycles after the codes moved. After a move of several
cells the codes have only finished moving with the second word, one `clk_div` period later, and after an up move
the edge the PD reads could still have turned in the old cell. The wait count therefore holds while `coarse_sel`
differs from the thermometer of `coarse`, which adds one `clk_div` cycle to each move of several cells. A search
has at most nine such moves (the guard raise and four in each coarse pass), so the cold-lock estimate of 408
reference cycles grows to about 444, against the 512 limit.

With the hold taken out, `tb_search` fails its 200 MHz cold-lock case. Its plant answers from the turning cell,
so the decisions after up moves read the old code, `coarse_per_count` is not learned, and the worst lock at
400 MHz in bypass grows to 332 reference cycles.

`narix/model.py` is only the plant, and the controller in the logic bench is the RTL itself, so the model predicts
no cycle count that could change.

## Testbench

`tb_search` checks every `clk_div` edge of every case:

- every change of `coarse_sel` alters at most one select at or below the higher of the old and new turning cells,
- a move of two or more cells from a settled word takes the first word of the table, and a one-cell move takes
  the thermometer at once,
- once `coarse` has held for one edge, `coarse_sel` is its thermometer.

Counting only up to the lower turning cell would pass the old RTL, because a direct jump changes exactly one
select there. The plant of `tb_search` (and of `tb_regs`) answers from the turning cell of `coarse_sel`, not from
`coarse`.

| Case | What it drives |
|---|---|
| `coarse_moves_sequenced_in_search` | 8 phases at 200 MHz and 8 in bypass at 400 MHz, each locked and then restarted, 96 moves up and 120 down |
| `restart_during_coarse_move` | a restart on the edge after the first move down of a search, at 4 phases |
| `coarse_moves_back_to_back` | override with a new random coarse code at most edges, 600 edges |

On the RTL before this change the bench failed all 12 cases, the new ones included.

## Runs

All from `bash tests/rtl/run.sh` (RTL in Icarus around the behavioural plant of `tb_search`, no corner):

| Figure | Before | After |
|---|---|---|
| worst cold lock at 50 MHz, count mode, 16 phases | 308 | 340 reference cycles |
| worst cold lock at 400 MHz, bypass, 16 phases | 188 | 208 reference cycles |

Every unit bench passes, with no unknown output after reset and no pin-order error in the `d_cosim` wrapper,
which also builds with `make rtl`.

## Logic bench harness

The logic bench stopped before its first case: `narix/logic_cocotb.py` read `coarse_sel` as a thermometer code and
raised a bench fault on the first word of a move (`0xfffe`). It now reads the coarse code as the turning cell of
`coarse_sel` (`turning_cell`), and the logic bench of the `.ci/run` of 5a056c2 passed all 16 required cases (RTL in
Icarus with the model).
