# Settling run: behavioural cells ahead of the transistor cells

## What was seen

With the start fixed (doc/notes/loop-settle-start.md), the settling run and the model still began apart: at fine
20 (typical) the settling run's first edges sat at +124.5 ps and the model's at +146.6 ps, and at slow at +147.7
against +188.5 ps. The model takes its fixed delay from the held-code run of the whole core on transistors, so the
settling run, whose rings and counters are behavioural, ran 22 ps (typical) and 41 ps (slow) early. It rested
1.9 LSB (typical) and 2.4 LSB (slow) above the sweep's flip, and `settle_error_pct` read 57.1% and 21.5%.

The behavioural cells are fitted to the in-core delay of the transistor cell (trigger to done at mid-rail in the
held-code run), so the difference lay around them.

## Causes and fixes

1. The stand-in drove `done` with a 40 ps ramp, while the transistor cell's done flop gives 42 ps from 20 to 80%
   at typical (70 ps for a whole linear ramp), 55 ps at slow and 32 ps at fast. The combiner's delay follows the
   slope of its input. The held-code run now measures the done edge, and the stand-in ramps as long, with its
   delay shortened by half the ramp. Typical then started at +130.0 against +146.6 ps and slow at +159.5 against
   +188.5 ps; `settle_error_pct` read 37.5% at typical, 17.9% at slow and 6.6% at fast.
2. The stand-in's input is an ADC bridge with no capacitance, while the transistor cell's `trig` clocks its start
   and overrun flops. With that load gone, the receiver's `clk` and `clk_b` edges came early, and each cell
   started early. The behavioural pair now puts two `sg13g2_dfrbpq_1` clock pins, held in reset, on each
   trigger. Slow then started at +180.7 against +188.5 ps, rested 0.5 LSB from the flip, and gave 8.2%.

3. The model's settling run drew ring jitter on every trigger, while the settling run it is set beside is a
   noiseless transient. At typical the model's trace then came out 0.2 ps outside the 4 LSB window four cycles
   after the run's had come inside, and the settled cycles differed by 8 (22.2%). The model's settling run now
   has no jitter; jitter has its own row.

Runs: `signoff sim signoff/narix.toml loop --corner typ,slow,fast --samples 0`, schematic, one run after each of
the first two fixes; the third was checked by rerunning the model's settling run on the saved traces, then in CI.

With all three, the `.ci/run` recorded at commit 24dba51 gave `settle_error_pct` 5.9% at typical, 8.0% at slow and
5.8% at fast, the settled cycles one apart at each corner. With the select bank, the extracted fine line and the
detector's band in the model, the `.ci/run` of 5a056c2 gives 25% at typical, 9.9% at slow and 8.1% at fast
(schematic and model, the model settling at cycle 45, 45 and 33 against the run's 36, 44 and 32), so the typical
corner is open again (note "Model agreement at slow").

## The rest code against the flip

The detector's band (doc/notes/bbpd-hysteresis.md) puts the sweep's upward flip one to two codes above its downward
flip, and the settling run dithers across the band. It rested 2.07 LSB below the upward flip at typical and fast.
The bench now compares the rest with the middle of the two flips: -1.07 LSB at typical, +1.5 at slow and -1.57 at
fast in the `.ci/run` recorded at commit 24dba51, and -1.125, -0.67 and +0.875 LSB in the `.ci/run` of 5a056c2
(schematic, behavioural cells).

## What is left

The model still moves one update later than the settling run on most steps: it takes the line selects when the edge
leaves the cell, while the transistor lines take them when the edge reaches them, after the combiner and the coarse
line, and the codes change a few hundred picoseconds after the `clk_div` edge. Its detector has taken the band since
commit 728e89c: it flips where the bbpd bench flips after its last decision (note "bbpd: the sampler holds its last
decision over a band of skews").
