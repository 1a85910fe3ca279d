# Model agreement at typical

In the CI run of 5a056c2 the `model_agreement` row read 25% at typical against 20% (the model settled at cycle
45, the settling run at 36), 9.9% at slow and 8.1% at fast. As in the second attempt
(doc/notes/model-agreement-slow.md), both traces take a 4 LSB step across zero, and the model's overshoot
(−33.4 ps) fell just outside the 32.2 ps window where the run's (−28.1 ps) fell inside.

## Causes

Reading the recorded traces and decks of that run (schematic, extracted fine line) gave four causes, none of
them in the phase-domain model's dynamics.

1. The model's trace ran one cycle behind the run's. Its fb edges were kept by their own arrival time, and in
   the model a `clk_div` edge falls on an fe edge, so the fb edge of that fe edge was counted whenever its skew
   was positive. In the core, div4 puts the `clk_div` edge its own latency after the fe edge, and the run's
   trace starts at the next one. The model's first move came at cycle 5 and the run's at cycle 4 at every
   corner.
2. The settling run's behavioural cells were not the transistor cells. In the held-code run at typical, fe to
   `done_a` took 2400.2 ps, while the settling run's stand-in took 2413.5 ps, and its linear `done` ramp then
   reached `fb` about 7 ps sooner. At the zero-skew code the settling run sat +3.8 ps (typical), +7.2 ps
   (slow) and −5.3 ps (fast) from the sweep of the transistor core.
3. The model was anchored at the held codes, seven codes (typical) from where the loop rests. Over those codes
   the core moved 54.0 ps and the fine table 55.1 ps.
4. The core's fine steps of about 5 and 11 ps near the lock are numerical, from the 20 ps time step of the core
   decks, and the line itself steps 7.2 and 9.4 ps as its bench says (doc/notes/loop-time-step-fine-steps.md).
   Any skew of a core run carries up to ±1.5 ps of this, and the 4 LSB steps of the settling run vary with it.

The settled cycle was also taken on traces of unequal length. The settling run stops at lock and the model's
trace runs on, so a late exit of the model could count where the run had no cycles left to show one.

## Fixes

- The model's trace keeps the fb edges whose fe edge comes after the `clk_div` edge at which tracking begins
  (`narix.blocks.tracked_skews`).
- Two held runs at the zero-skew codes stand before the settling run. The core on transistors gives the
  skew at which the model's fixed delay is anchored (`zero_held_skew_ps`). The settling run's own deck with the
  behavioural cells gives theirs, and the stand-in's `t0` moves by the difference (`stand_in_trim_ps`), so
  that the settling run and the model start from the transistor core at the codes where the loop rests.
- Both parts of the row are taken over the cycles both traces have, and both are printed
  (`settle_error_cycles_pct`, `settle_error_rms_pct`).
- The fine line benches are driven and loaded as the core drives and loads the line:

| Bench | Input | Output load | Selects |
|---|---|---|---|
| benches/fine_line.sp (the model's table) | settling stages 18 and 19 (`nx_inv_1`) and 20 (`nx_inv_2`), `fine_in` 1.0 fF | `fine_out` 3.8 fF, `nx_inv_2`, 0.6 fF, `nx_inv_4`, 5.6 fF, first coarse cell | `nx_ccdc_latch` each, closed before the first edge, 1.6 fF each |
| benches/fine.sp (drawn line's row) | `nx_inv_4`, settling stages 19 and 20, `fine_in` 1.0 fF | as above, then the whole coarse line, driver, tree root and replica | as above |

The wire loads are the route estimates of the floorplan sketch at 0.2 fF/µm. With these, `signoff sim` of
commit 388d9d8 (schematic with the extracted line) gave a fine LSB of 7.98 ps at typical (8.06 ps before),
steps alternating 7.0 and 9.5 ps near code 0, and the drawn line's `range_per_coarse_step` 2.186, 2.149 and 2.327
at typical, slow and fast (2.205, 2.175 and 2.355 in the CI run of 5a056c2), so `fine_over_coarse_search` stays
met at each corner.

The stand-in's cells take the count later than the transistor cells, and at slow its skew settles only three
edges before the controller's first tracking move, so its held skew is the mean of those three edges.

The two held runs add about 3 and 4 minutes of CPU to each corner of the loop bench, and about 4 minutes of wall
time, because the stand-in's trim must be known before the settling run starts.

## Results

| Run | Corner | Model settles | Run settles | Cycles part | RMS part | Row |
|---|---|---|---|---|---|---|
| CI run of 5a056c2 | typ | 45 | 36 | 25% | 7.8% | 25% |
| CI run of 5a056c2 | slow | 45 | 44 | 2.3% | 9.9% | 9.9% |
| CI run of 5a056c2 | fast | 33 | 32 | 3.1% | 8.1% | 8.1% |
| Model replayed on the traces of 5a056c2, cause 1 mended | typ | 44 | 36 | 22.2% | 6.1% | 22.2% |
| Model replayed on the traces of 5a056c2, cause 1 mended | slow | 44 | 44 | 0% | 7.8% | 7.8% |
| Model replayed on the traces of 5a056c2, cause 1 mended | fast | 32 | 32 | 0% | 6.2% | 6.2% |
| Loop bench of 1497915, every fix | typ | 32 | 44 | 27.3% | 11.9% | 27.3% |
| Loop bench of 7939ec2, every fix | slow | 36 | 36 | 0% | 9.7% | 9.7% |

The replays reran `narix.blocks.settle_model` on the block figures and held-code skew recorded in that CI run,
with its settling traces, so only the model side changed. The last two rows are
`signoff sim signoff/narix.toml loop --corner typ --samples 0` of commit 1497915 and the same at slow of commit
7939ec2 (schematic, extracted fine line). 7939ec2 only takes the stand-in's held skew over three edges in place of
four, which at typical gives the same +0.4 ps. Fast was not run with the fixes.

In that run the new fine table moved the lock to count 4, coarse 0, and the zero-skew code to fine 11. The
core held there read −5.0 ps on transistors and +0.4 ps with the stand-in cells, so the stand-in moved by
−5.4 ps. The two traces then agree to within 2.4 ps from the start (+122.2 ps each) down to fine 11, and their
moves fall on the same cycles. At fine 11 the settling run read −4.2 ps and the model −5.0 ps, on either side
of the detector's flip after early decisions (−4.49 ps in the bbpd bench of the same run). The run's detector
read early and took one more 4 LSB step, to −38.7 ps, and came back in single steps, inside the 31.9 ps window
from cycle 44. The model's read late and turned at once, inside from cycle 32.

## What stands

The settling run is 0.8 ps from its own deck held at the same codes, although its cells were trimmed on that
deck. Moving `t0` by 5.4 ps moves every edge by as much against the 20 ps time grid, and the numerical scatter
of doc/notes/loop-time-step-fine-steps.md changes with it. The row's cycle part turns on whether the skew at the
zero-skew code lies above or below the detector's flip, and at typical both lie within 1 ps of each other in
each run so far. The model cannot decide that side more closely than the core decks resolve a skew.

- A 10 ps step in the core decks brings the scatter to ±0.25 ps in the deck of the fine line and coarse line.
  It is the next step and doubles the settling run's time.
- At slow the row is met (9.7%, the traces settle on the same cycle and the RMS part decides).
- The row stays on the pending list with three attempts. Its best figure at typical is 25% (CI runs of 868c8f8
  and 5a056c2).
