# Model agreement at slow

In the `.ci/run` of commit f4237d9 the model agreement row was missed at the slow corner: the model settled at cycle
33 and the settling run at cycle 44, so the settling-cycle difference was 25% of the run's, against 20%. Typical
gave 9.8% and fast 6.5%. With the register-pair select bank the slow corner had given 10.6%.

The two traces fall together from the 16 LSB step (176 ps) in steps of 1, 2 and 4 LSB and reach about −3 ps at
cycle 37. There the model's detector turns, with the single threshold fitted by the bbpd bench, and the model
dithers between −3.7 and +8.5 ps. The detector of the settling run still read late, so tracking took one more
4 LSB step to −43 ps and came back in single steps, inside the 4 LSB window only from cycle 44.

- Cause: at slow the loop's own detector turns further from zero when the skew falls than when it rises. The
  sweep of the same run flips between fine 7 and 8 going up and between 6 and 5 going down. The bbpd bench
  bisects one fresh decision at each skew and gives the model one threshold, so the model cannot show that
  difference, and a decision within a few picoseconds of it decides whether one more large step is taken.
- Not mended yet. The row is listed in signoff/pending as a first attempt. Candidates are a detector bench that
  approaches its threshold from each side, as the loop does, and a model detector with two thresholds.
