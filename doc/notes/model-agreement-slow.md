# Model agreement at slow

In the `.ci/run` of commit f4237d9 the model agreement row was missed at the slow corner: the model settled at cycle
33 and the settling run at cycle 44, so the settling-cycle difference was 25% of the run's, against 20%. Typical
gave 9.8% and fast 6.5%. With the register-pair select bank the slow corner had given 10.6%.

The two traces fall together from the 16 LSB step (176 ps) in steps of 1, 2 and 4 LSB and reach about −3 ps at
cycle 37. There the model's detector turns, with the single threshold fitted by the bbpd bench, and the model
dithers between −3.7 and +8.5 ps. The detector of the settling run still read early (`pd_late` low, as for every
skew on the way down), so tracking took one more 4 LSB step to −43 ps and came back in single steps, inside the
4 LSB window only from cycle 44.

## Cause

The detector's sampler holds its last decision over a band of skews (doc/notes/bbpd-hysteresis.md). After a run
of early decisions it flips only below −5.9 ps at slow (bbpd bench, schematic), so −3 ps still read early. The bbpd bench bisected
one fresh decision at each skew and gave the model one threshold (+0.5 ps at slow), so the model turned one step
sooner than the run.

## Fix

- The bbpd bench prints the flip after four decisions of each sign, `offset_after_late` and `offset_after_early`,
  beside `offset` (doc/notes/bbpd-hysteresis.md has the figures at every corner).
- The model's detector decides at every fe edge with the flip that belongs to its last decision, and at `offset`
  before its first one. Both figures are required, as the others are.

## Predicted settling

The loop bench's model settling run (`narix.blocks.settle_model`, same step, start codes and ratios) was
repeated at each corner with the RTL of f4237d9, without the sweep, the settling run and the transistor run. It
took the block figures of `tests/cases/model_<corner>.json` (made at f4237d9 from the schematic, with the
extracted fine line), the bbpd figures of `signoff sim signoff/narix.toml bbpd --corner CORNER --samples 0`, and
the loop bench's own held-code run of the core (schematic) at the model's lock codes, which sets the model's fixed
delay. Settling cycles are counted as the loop bench counts them, within 4 LSB:

| Corner | Held skew | Start codes (count, invert, coarse, fine) | Run of f4237d9 | Model, one threshold | Model, two thresholds |
|---|---|---|---|---|---|
| typ | +54.3 ps | 3, 0, 4, 30 | 31 to 36 | 33 | 45 |
| slow | +63.3 ps | 3, 1, 7, 23 | 44 | 33 | 45 |
| fast | +83.5 ps | 6, 0, 9, 23 | 31 to 35 | 33 | 33 |

With one threshold the model settles at 33 at slow, as in the CI run, so the repeat reproduces that run's
model. The log of that run gives the settling run's cycle at slow only. At typical and fast it gives the row's
figure, which is the larger of the cycle difference and the RMS difference of the traces, so the cycle
difference there was at most 9.8% and 6.5% of the run's, and the run settled within the ranges shown.

At slow the model now takes the extra 4 LSB step as the run did (−3.7 ps, then −49.1 ps, back in single
steps) and settles at cycle 45, 2.3% from the run's 44.

## What stands

Every corner hangs on where the model's trace meets the band near zero. That skew is −0.7 ps at typical,
−3.7 ps at slow and −3.6 ps at fast, against flips after early decisions of −4.49, −5.90 and −3.55 ps. Shifting
the model's held skew in 1 ps steps gave:

| Corner | Settles at 45 for shifts of | Otherwise |
|---|---|---|
| typ | −3 to +1 ps | 33 below, 37 above |
| slow | −2 to +5 ps | 33 below, 37 above |
| fast | +1 to +4 ps | 33 below, 37 above |

Typical is the risk. The run of f4237d9 settled there by cycle 36, so its trace turned near zero where the model
with two thresholds does not, and the row would read at least 25% at typical if the settling run repeats. The
row stays on the pending list until a CI run with the new bench.

## Result of the second attempt

In the `.ci/run` of commit 868c8f8 the model settled at cycle 45, 45 and 33 at typical, slow and fast, and the
settling run at 36, 44 and 32, so the row read 25%, 10.0% and 7.4%. Slow is mended and typical is now missed, as
predicted above.

At typical both traces take the extra 4 LSB step near zero, the run from +2.4 to −28.1 ps and the model from −0.7
to −33.4 ps, and come back in single steps. The 4 LSB window of the settling run is 33.2 ps there, so the model's
overshoot falls 0.2 ps outside it and the run's inside, and the settling cycles part by 9. The model's trace lies
3 to 5 ps below the run's from cycle 36 on, and its 4 LSB step is 32.7 ps against the run's 30.5 ps. The fine
table comes from the fine_line block bench, whose LSB near fine 21 is 8.2 ps; inside the core the line's step near
the lock code is smaller.

- The fine_line block bench still loads the line with the inverter of the old coarse settling delay. A copy loaded
  with the present coarse line buffer (nx_inv_2, nx_inv_4 and the first coarse cell) and driven through the last
  settling stages changed the LSB by less than 0.5% and moved code 0 by 6.6 ps at typical (`signoff sim` of the
  copy at every corner, schematic with the extracted line). With its selects also driven through `nx_ccdc_latch`
  outputs, as the bank drives them, the LSB fell by 1.3% at every corner. Neither explains the smaller step in the
  core, where the held-code sweep alternates between about 5 and 11 ps a code near fine 12 at typical against 7 and
  9 ps in the bench.
- The third attempt (doc/notes/model-agreement-typical.md) loads and drives the bench as the core does, and
  found the core's 5 and 11 ps steps to come from the 20 ps time step of the core decks
  (doc/notes/loop-time-step-fine-steps.md).
