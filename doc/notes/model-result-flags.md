# Logic bench results: flags written as text

## What was seen

A copy of the core with the detector's clock and data pins swapped still gave cold-lock figures of 296, 196
and 328 cycles in the model at typical, the same as the right detector. Every case had locked, but at a skew of
a half or a whole period, and `right` read `"False"` in the result file.

## Cause

The cocotb side writes its results with `json.dump`, and it was given `default=str` for values that JSON has no
form for. `right` and several `pass` flags are computed from NumPy values, so they are NumPy booleans, and they
were written as the strings `"True"` and `"False"`. Read back in Python, a non-empty string is true, so a wrong
lock counted as a right one in `worst()` and in the checks of the logic bench.

## Fix

NumPy scalars are written as their Python values (`narix.logic_cocotb.plain`), and any other value that JSON
cannot hold stops the run. `worst()` takes a lock as right only when `right` is `True`. Tests in
tests/test_logic_bench.py cover both. With the fix, `lock_figures` over four input phases on the typical parameter file with the two
levels set reversed gave 4096 cycles (the bound: no right lock) for every cold-lock and relock figure, and with
the levels set right 296, 196, 328 and 80 cycles.

The bbpd bench also prints the level that the detector reads on each side of its flip (`late_at_early`,
`late_at_late`), and the model reads them, so a detector that reads the wrong way round is modelled as one
(doc/notes/model-plant.md). Before, its bisection assumed one sense, and a reversed detector came out as a
42 ps offset.
