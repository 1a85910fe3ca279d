# Cut simulation output read as a shorter run

The readers in narix/ took a wave file or a log that a crashed or stopped ngspice run had left half written, and gave
figures from it.

- A wave file cut inside its last value still parsed: `-1.0000000000e-03` cut before its exponent reads as
  `-1.0`, so a supply current of 1 mA became 1 A in the last row and moved a mean power from 0.335 to 0.585 mW.
- A wave file cut at a row boundary read as a run that had stopped earlier. The overrun bench counted 5 of 5
  windows where the whole run had 9.
- A log cut inside a value gave the leading digits as the figure (6.08 for `6.08e-10`).

Cause: the readers checked that every field was a float and that time rose, which a cut file also meets.

Fix: every reader now checks that its input is whole, and fails with a message that names the file otherwise.

| Reader | Checks |
|---|---|
| `measure.read_wrdata` (wrdata files) | last row ends its line; every value as wrdata prints it (`% .Ne`, one N a file); last time at the stop time to its last printed digit; row count equal to the log's `No. of Data Rows`; a run ended by `stop when` must meet its condition in the last row |
| `spice.run_stop`, `spice.read_waves` | stop time and `stop when` condition from the deck, row count or met condition from the log; a log with neither did not finish |
| `measure.parse_figures` (meas, print and echo lines) | log ends with a newline; every value as ngspice prints it (`%e`, or `%G` from echo), otherwise kept as text so that `require` fails |
| `spice.run_ngspice` | ngspice output ends with a newline |
| `measure.read_trace` (CSV traces of the loop bench) | last row ends its line; every value as `np.savetxt` prints it |

The loop, code-step, overrun and standby benches read their waves through these checks. A CSV trace has no stop
time or row count, so a trace cut at a row boundary still reads as a shorter trace. It is kept as an expected
failure in tests/test_measure.py, and only the lock-transient plot reads those traces.

The tests cut real ngspice output in tests/cases (supply_waves and stop_when, each with its deck and log) inside
a mantissa, before and inside an exponent, at a row boundary and before the last newline, and read the whole
files to known values.
