# CI time by bench

Measured on the `.ci/run` of a clean clone recorded in runs/signoff_ci.txt, on this machine: 8 cores (`nproc`),
`signoff run signoff/narix.toml -j 6`. Core-minutes are the CPU time of every ngspice, vvp and bench process,
read from /proc every 5 s during the run and summed by run folder (processes shorter than 5 s are missed, which
leaves out under a minute).

| Bench | Runs | Core-minutes |
|---|---|---|
| loop, nominal corners | 3 (tables, held-code run, then sweep, settling run and transistor run side by side) | 171 |
| loop, mismatch samples | 5 at typical (tables, held-code run, sweep) | 131 |
| blocks | 3 (block tables at the corner and the drift temperatures, model lock figures) | 78 |
| duty, mismatch samples | 10 | 55 |
| ccdc, mismatch samples | 10 | 54 |
| fault bbpd_pins_swapped (blocks bench again) | 3 | 40 |
| overrun | 3 | 22 |
| duty, nominal corners | 3 | 16 |
| ccdc, nominal corners | 3 | 16 |
| standby | 1 | 14 |
| logic bench, RTL tests, set-up and pytest | | 2 |
| total | | about 600 |

The whole `.ci/run` took 100 minutes of wall time and 642 minutes of user CPU. 600 core-minutes on 8 cores would take 75 minutes if every
core were busy throughout; the run took longer because signoff starts the jobs in the order of the rows, so the
loop jobs at the three corners, each 35 to 40 minutes of wall time with its settling run alone taking about half,
started 18 minutes in, behind the blocks and duty jobs, and the ccdc samples, overrun and the fault ran after
them with cores idle. So the machine is too small for the aim of 30 minutes, and the 60 minutes that the
landing asks is missed.

What would cut it, for the next change of the loop bench:

- A mismatch sample of the loop bench runs every block table (about 26 core-minutes a sample); it needs only the
  fine table, the held-code run and the sweep.
- The blocks bench runs the ccdc, coarse and fine line benches again at each drift temperature in sequence; the
  fault reruns all of it at three corners.
- The duty samples take 5.5 core-minutes each at 10 samples.
