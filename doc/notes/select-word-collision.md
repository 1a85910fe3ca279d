# Select word against the bank's load pulse

The select bank first loaded the controller's select word at every combiner edge, through a pulse that closes its 63
latches about half a nanosecond later (doc/notes/select-bank.md). The word leaves the logic's flops about a
nanosecond after a `clk_div` edge, and its bits do not move together. At lock a combiner edge sits a fixed delay
ahead of an fe edge, so at some input frequency a latch closing falls on the moving word, and at a carry the
latches can take the new fine code with the old coarse code, or the reverse (design review, finding 27). The
code-step cases of CI could not show it, since their selects came from sources that switched together.

## The stimulus

The bench `code_step_word` of commits 1c6ec32 to 48fe512 (`signoff sim signoff/narix.toml code_step_word --corner C`,
narix/code_step.py, on the
code-step harness) drives the selects as the logic does:

- div4 of the core makes `clk_div` from the receiver clock, with its route.
- A stand-in of the routed logic's `clk_div` tree, five kit clock buffers with their routes, clocks one
  sg13g2_dfrbpq_1 for every select that moves. The coarse flops hang on a weaker leaf driver than the fine ones,
  so the coarse bits move after the fine bits. The bits that never move sit at their level.
- Each flop drives its select through the route that narix_core gives it (13.6 and 18.6 fF fine, 22 fF coarse).
- Each word is held one `clk_div` period: a carry up (coarse c, fine 30 to c+1, fine 18), the carry down, a 4 LSB
  fine step down and up, and an 8 LSB step down and up.

Every edge of `clk_out` between the `clk_div` edge that takes a word and the next one must lie in the span between
the last edge of the word before and the last edge of its own; the bench prints the worst over the two carries
(`word_carry_outside_ps`) and over the four fine steps (`word_step_outside_ps`), and fails when the code bank does
not hold the case's count.

As measured in these runs, the stand-in gives (after the `clk_div` edge at the core's port):

| Corner | Tree insertion | Fine bits at mid-rail | Coarse bit at mid-rail | Skew |
|---|---|---|---|---|
| typ | 623 ps | 823 to 847 ps | 864 to 879 ps | 56 ps |
| slow | 871 ps | 1154 to 1185 ps | 1216 to 1232 ps | 78 ps |
| fast | 448 ps | 593 to 606 ps | 624 to 629 ps | 36 ps |

The flow bench's routed tree has 0.949 ns of insertion at slow. The skew is what this stand-in gives; the design
review allows up to about 100 ps.

## Each corner's collision

The latch gate closes a fixed time after the receiver edge that started the cell (the cell's delay at its count,
the combiner and the pulse), and the word moves a fixed time after the receiver edge that made `clk_div`, so the
two meet at one half period for each count. A first short run of each corner gave both times, and the frequency
was then set so that the closing falls between the fine and the coarse bits. The count and coarse code are those
at which the output, after the tree's root-to-leaf path, lands within about two coarse steps of the front-end
edge at that frequency, so the case sits near a lock. That was estimated from the `clk_out` edges of the same runs
and an estimate of the tree's root-to-leaf delay, not from a lock found by the controller:

| Corner | Frequency | Count | Carry | Latch closes after `clk_div` |
|---|---|---|---|---|
| typ | 135.8 MHz | 7 | coarse 5 to 6 | 848 to 851 ps |
| slow | 92.15 MHz | 7 | coarse 6 to 7 | 1190 to 1193 ps |
| fast | 168.8 MHz | 8 | coarse 8 to 9 | 609 to 610 ps |

The architecture's estimate, half a period equal to the word's delay plus the combiner-to-fe delay less the
pulse's delay, put the typical collision near 150 MHz; the runs put it at 135.8 MHz for count 7.

## Today's bank

With the single bank of today, `signoff sim signoff/narix.toml code_step_word --corner C` at commit 1c6ec32
(schematic with the extracted fine line) printed `word_carry_outside_ps` = 24.48, 35.58 and 17.94 and
`word_step_outside_ps` = 0.32, 0.19 and 4.20 at typical, slow and fast, with these moves (the runs by hand that
found the frequencies, on the same decks, gave the same figures to 0.1 ps):

| Corner | Carry up, rise / fall outside | Carry down | Fine steps, worst |
|---|---|---|---|
| typ | 16.7 / 0.5 ps | 24.5 / 0.4 ps | 0.3 ps |
| slow | 24.4 / 0.7 ps | 35.6 / 0.2 ps | 0.2 ps |
| fast | 10.9 / 0.9 ps | 17.9 / 1.7 ps | 4.2 ps |

Both carries miss the 15 ps that the code-step rows hold at typical and slow, and the carry down at fast, on the
rising edge that the pulse on the moving word launches. The fine steps stay in their span, since a thermometer code caught part way is a
code between the two. The edges land 17 to 36 ps off rather than a whole coarse step (110 ps at typical). We first read this as
the latch closing while the coarse select was part way across; the runs with the ready bit below show the same
edges off with no load on a moving word. A wider skew would open a window in which the latches hold the new fine
code with the old coarse code outright.

## With the ready bit

The bank now loads a word only after `sel_ready` has passed two flops clocked by its own pulses
(doc/notes/select-bank.md). The code-step bench of CI takes its selects from the flops of this stimulus in every
case, with a toggle flop for `sel_ready` on the fine bits' leaf, so `ready` leads the slowest bit by the whole
skew. The cases at 200 MHz and in bypass hold a word a `clk_div` period and move it through a carry each way, and
the corner's collision case moves it through a carry each way and fine steps of 4 and 8 LSB down (4 reference
periods of lead, in place of 8). Row `code_step_word` reads the collision case at every corner.

`signoff sim signoff/narix.toml code_step --corner typ` on the bank with the ready flops (schematic with the
extracted fine line) printed:

| Case | Move | Rise, fall outside |
|---|---|---|
| word_typ, 135.8 MHz, count 7 | carry up, coarse 5 to 6 | 20.1, 0.1 ps |
| | carry down | 28.1, 0.4 ps |
| | fine 30 to 26 | 0.3, 0.2 ps |
| | fine 26 to 18 | 0.6, 0.0 ps |
| count 2, invert 1, coarse 12 | carry up, down | 0.2, 0.0 ps; 0.2, 19.3 ps |
| count 3, invert 0, coarse 13 | carry up, down | 20.2, 0.6 ps; 27.0, 0.8 ps |
| bypass, invert 0, coarse 14 | carry up, down | 93.6, 0.3 ps; 95.0, 17.0 ps |
| bypass, invert 1, coarse 14 | carry up, down | 20.2, 93.7 ps; 27.1, 94.4 ps |

So `word_outside_ps` = 28.1 at typical against 24.5 with the bank that loaded at every edge, and the row is not
met. The latches no longer close on a moving word, so the collision was not what put these edges off. In the
collision case's record the rising edges sit at 845.5 ps in the period under coarse 5 and fine 30 and at 863.1 ps
under coarse 6 and fine 18, but the first rising edge after each carry lands at 883.3 ps (20 ps beyond the new
place) and at 817.6 ps (28 ps beyond the old one on the way back); the next edges sit at their places. The fine
steps alone move no edge outside. So the first edge that meets a turned coarse cell lands off by 20 to 28 ps, in
the direction of the coarse step, at count 7 as at count 3 and in bypass, which is the single bank's limit of
design review finding 20 and not the word's timing. The row stays on the pending list with this figure, and the
selects that travel with their edge are the fix that the architecture names for it.

## Failures on the way

- The first stand-in tree had its kit buffers connected input first; the kit's cells take the output first
  (`X A VDD VSS`), so the buffers drove `clk_div` backwards and it swung only to 0.5 V.
- At fast the harness's code bank took no code (doc/notes/code-step-bank-strobe.md), so the first fast runs had the
  cells at count 0.
