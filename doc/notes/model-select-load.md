# Select word load in the model

The select bank no longer loads the coarse and fine codes at every combiner edge. The controller holds its
select word for a whole `clk_div` cycle and toggles `sel_ready` with it, and the bank opens its latches only at
the pulse after the toggle has passed two flops clocked at the end of each pulse (spice/select_bank.sp). The
model in `narix/model.py` follows this, and the row for the coarse and fine selects in the timing table of
doc/notes/model-plant.md ("a select change acts at once") no longer holds.

## The rule

- A word issued at the `clk_div` edge `t_k` reaches the bank at `t_k + WORD_DELAY`. We use 1.0 ns. The logic's
  clock tree, clock-to-output and routes give about 0.6 ns at fast, 0.85 ns at typical and 1.2 ns at slow.
- Every trigger that a cell takes, and every trigger in bypass, makes one combiner edge at `Trigger.select`. A
  trigger that meets a busy cell makes none.
- The first flop takes the toggle at the first combiner edge after the word reaches the bank, and the latches
  open at the third. That edge is the first to meet the new word, and the edges before it meet the word before.
- Count, invert and bypass still reach the cells two reference periods after their `clk_div` edge.

`clock()` still resolves a trigger once its combiner edge lies before the next `clk_div` edge. Every combiner
edge before that edge comes from an fe edge before it, so all the edges that decide the load are known by then.

## Start, preset and wake

- Preset codes stay in force until the first word loads.
- Without a preset, the latches and flops start in no defined state. We take the first word as held from the
  start and its toggle as taken, so the second word makes the first load.
- `stop()` drops the words still in the flops together with the edges in flight. The bank keeps the word it
  holds, and the first word after the wake waits for its own three edges.

## Deep overrun

At four reference periods per `clk_div` cycle the next word arrives long after the third edge, unless each
cell takes at most one trigger in three. In that case the model follows the flops edge by edge:

- a load takes the word then at the bank, which can be the next word;
- two toggles between the same two edges cancel, and neither word loads.

The override case of the logic bench drives counts from 27 to 58 at 200 MHz and meets both. No cold-lock or
relock case does. The model cannot show a latch that closes on a word still moving, so under deep overrun the
bank is again exposed to the word collision of doc/notes/select-word-collision.md.

We checked the loads against an edge-by-edge simulation of the three flops over random code sequences, with and
without deep overrun, and no edge met a different word.

## Lock figures

`logic_bench.lock_figures` on tests/cases/model_typ.json, model_slow.json and model_fast.json, with the RTL of
commit 48fe512, before and after the change (reference cycles):

| Figure (limit) | typ | slow | fast |
|---|---|---|---|
| `cold_lock_50_cycles` (<= 512) | 348, 348 | 332, 332 | 348, 348 |
| `cold_lock_400_cycles` (<= 512) | 212, 228 | 220, 224 | 232, 232 |
| `cold_lock_25_cycles` (stretch, <= 512) | 360, 360 | 348, 348 | 364, 364 |
| `relock_200_cycles` (<= 256) | 104, 116 | 100, 124 | 104, 124 |

A select move now acts three combiner edges after the word reaches the bank, so a relock at 200 MHz or a lock in
bypass at 400 MHz can take a few `clk_div` cycles more: the worst relock grew by 12 to 24 reference cycles.
Every figure stays within its limit, and the logic bench passes all its cases with the new model.
