# CI time by bench

Measured on the `.ci/run` of a clean clone recorded in runs/signoff_ci.txt (commit 024b1f5), on this machine:
8 cores (`nproc`), `signoff run signoff/narix.toml -j 6`. Core-minutes are the CPU time of every ngspice, vvp and
bench process, read from /proc every 5 s during the run and summed by run folder (processes shorter than 5 s are
missed, which leaves out under a minute).

| Bench | Runs | Core-minutes |
|---|---|---|
| loop, nominal corners | 3 (tables, held-code run, then sweep, settling run and transistor run side by side) | 149 |
| loop, mismatch samples | 5 at typical (fine table, held-code run, sweep) | 73 |
| fault bbpd_pins_swapped (blocks bench again) | 3 | 70 |
| blocks | 3 (block tables at the corner and the drift temperatures, model lock figures) | 65 |
| duty, mismatch samples | 10 | 48 |
| ccdc, mismatch samples | 10 | 35 |
| overrun | 3 | 17 |
| duty, nominal corners | 3 | 14 |
| standby | 1 | 12 |
| ccdc, nominal corners | 3 | 10 |
| logic bench, RTL tests, set-up and pytest | | 7 |
| total | | 500 |

The whole `.ci/run` took 74 minutes of wall time (the specification 63 minutes, then the faults 11) and 500
minutes of user CPU. The run before these changes (commit 538c3af) took 100 minutes and 642.

What changed:

- A mismatch sample of the loop bench holds fixed codes near the middle of the fine line and runs only the fine
  table, the held-code run and the sweep: about 15 core-minutes a sample, where every block table made it 26.
- The blocks bench runs the benches of its corner and of its drift temperatures in one pool of three, the ccdc
  bench first, so its wall time is near its CPU time over three; the faults check, which reruns it at three
  corners, fell from 16 to 11 minutes.

Measured run times at typical, alone or on a loaded machine (so the longer ones are upper bounds): ccdc bench
290 s, coarse line 150 s, div4 190 s (no row runs it in CI), fine line 60 s, bbpd 56 s, code bank 55 s, combiner
40 s, driver 25 s, receiver 11 s; in the loop bench the tables take 5.4 minutes of wall time (the ccdc bench is
the longest), the held-code run 3.9, then the transistor run 8.6, the sweep 11 and the settling run 19 side by
side.

Job order: signoff starts the jobs in the order of the rows, so the blocks and duty jobs run first and the loop
jobs started 15 to 18 minutes in; the ccdc samples and the overrun jobs ran last. Once the jobs left are single
ngspice processes (the loop samples, duty, ccdc, overrun), six jobs keep six of the eight cores busy: the load
average read 6.2 and 6.0 at 43 and 52 minutes into the run, and 2.9 at 61 minutes, with the overrun jobs alone.

So this machine is too small for the aim of 30 minutes and for the 60 that the landing asks: 500 core-minutes on
8 cores take 63 minutes with every core busy throughout. What would cut it further:

- Eight jobs at a time now that most jobs are one ngspice process; the loop and blocks jobs then run three
  processes each on shared cores, so their time-outs (75 minutes for a loop job) need checking first.
- The ccdc bench (290 s) runs in every blocks, loop and ccdc job, 29 times in all: about 140 core-minutes.
- The settling run (19 minutes at typical) is the longest single piece of a loop job.

## With the select bank and the code-step bench

The whole `.ci/run` of commit b09695f on a clean clone (HOME empty, the same 8 cores, `-j 6` for the core and
`-j 2` for the drawn line beside it) was read from /proc every 5 s in the same way. Core-minutes by bench, as far
as the run had gone 82 minutes in:

| Bench | Core-minutes | Before |
|---|---|---|
| loop, nominal corners (not yet ended) | 264 | 149 |
| duty, mismatch samples | 115 | 48 |
| blocks | 104 | 65 |
| loop, mismatch samples (not yet ended) | 95 | 73 |
| duty, nominal corners | 36 | 14 |
| fine bench of the drawn line | 11 | |

By then the run had used 627 core-minutes, eight cores busy all along, and the code-step, ccdc, overrun, standby
and logic jobs and the faults had not started. The select bank's 127 latches, their pulses and the 38 inverters of
the settling delays run in every transistor simulation of the core, and roughly double the duty and loop jobs. The
code-step bench adds about 110 core-minutes (about 30 a case at 200 MHz, 15 in bypass, at typical).

So the run now needs more than 120 minutes on this machine, the cut of the landing. The code-step jobs now start
first among the project rows and run all their cases at once, which shortens the tail but not the CPU. What would
bring it back under:

- A leaner bank: a latch faster than `nx_ccdc_latch` shortens both settling delays (38 inverters now), and the
  fine latches could share the pulses of the polarity latches.
- The settling run of each loop job is now its longest piece; a shorter settling window at the extremes would
  cut it.
- The bbpd fault reruns the whole blocks bench at three corners (about 100 core-minutes) to fail `cold_lock_50`.

## With the single bank

The `.ci/run` of commit f4237d9 on a clean clone (HOME empty, 8 cores, `-j 8` for the core and `-j 2` for the drawn
line beside it) was read from /proc every 5 s in the same way. Its specification check took 5016 s (84 minutes,
starting about a minute into the run):

| Bench | Runs | Core-minutes |
|---|---|---|
| loop, nominal corners | 3 (tables, held-code run, then sweep, settling run and transistor run side by side) | 218 |
| loop, mismatch samples | 5 (fine table, held-code run, sweep) | 108 |
| duty, mismatch samples | 10 | 73 |
| blocks | 3 (block tables at the corner and the drift temperatures, model lock figures) | 71 |
| code_step | 3 (four cases each, side by side) | 62 |
| ccdc, mismatch samples | 10 | 25 |
| duty, nominal corners | 3 | 21 |
| overrun | 3 | 20 |
| standby | 1 | 17 |
| fine bench of the drawn line | 3 | 10 |
| ccdc, nominal corners | 3 | 8 |
| logic bench, RTL tests, set-up, pytest, DRC and LVS | | 4 |
| total of the specification check | | 637 |

The faults check (the blocks bench again at three corners for the bbpd fault, the duty bench at three corners for
the ccdc pair fault, the logic fault) ran about 20 minutes, most of it beside the next `.ci/run`, and was stopped,
so its time here is not measured. From the benches it reruns it is about 110 core-minutes, which eight cores take in
about 15 minutes.

What changed since the run of b09695f:

- The select bank has one bank of 63 latches (567 transistors against 1366), so every transistor run of the core
  is shorter: the duty bench at typical took 477 s of CPU against 609 s, and the settling run about 36 minutes
  of CPU at typical, where it had passed its 60-minute limit.
- The ccdc bench takes a 28th of the ring period in place of a 57th (doc/notes/ccdc-design.md): 175 s against
  about 290 s at typical on a loaded machine, in about 30 runs.
- The code-step bench ends four periods after its last switch in place of five.
- The core runs eight jobs at a time, and the internal limits of the loop's runs were raised (held-code run 60
  minutes, sweep and transistor run 75, settling run 80), since jobs now share the cores early on.

The loop jobs start about 22 minutes in, after the blocks and duty jobs that come before them in the rows, and
the settling runs end the specification check. So this machine runs the whole `.ci/run` in about 100 minutes,
under the two-hour cut but well over the 60-minute aim; it is too small for that aim. The next cuts are the
sweep (about 17 CPU-minutes each, eight in all) and the settling run (about 36).

## With two-word coarse moves and the detector's band

The `.ci/run` of commit 868c8f8 on a clean clone (HOME empty, 8 cores) ended in 67 minutes and 463 minutes of user
CPU: 3488 s of specification check and 518 s of faults, with SIGNOFF OPEN for the core and SIGNOFF PASS for the
drawn line. A `make crossings` run and a trial of the logic flow shared the cores at nice 19 for its first half hour.
Read from /proc every 5 s as before:

| Bench | Runs | Core-minutes |
|---|---|---|
| loop, nominal corners | 3 | 144 |
| loop, mismatch samples | 5 | 72 |
| duty, mismatch samples | 10 | 48 |
| code_step | 3 | 42 |
| blocks | 3 | 42 |
| faults: bbpd fault (blocks bench at three corners) | 3 | 35 |
| duty, nominal corners | 3 | 15 |
| overrun | 3 | 13 |
| faults: ccdc pair fault (duty bench at three corners) | 3 | 13 |
| ccdc, mismatch samples | 10 | 13 |
| standby | 1 | 12 |
| fine bench of the drawn line | 3 | 6 |
| ccdc, nominal corners | 3 | 4 |
| logic bench, RTL tests, set-up, pytest, DRC and LVS | | 1 |
| total | | 457 |

The loop, duty and blocks benches took about a third less CPU than in the run of f4237d9 (loop at the nominal
corners 144 against 218 core-minutes) with the same decks apart from the bbpd run-ups, which add about 35 s a
corner. We have not found the cause, so the figures of both runs stand as measured. The whole run is 7 minutes
over the 60-minute aim on this machine.

## The logic flow bench

The `flow` bench (doc/notes/logic-flow.md) ran alone with `python3 -m narix.flow` and its default of 4 threads
on the merged RTL of commit dad2011. The stock flow took 11.6 minutes of wall time and 36.3 minutes of CPU (the
script reads both from the flow's child processes), and the timing at two corners, the gate-level run and the
power about one minute more. So the bench adds about 37 core-minutes to a CI run, beside the 457 of the table
above. An earlier run on the RTL of commit f0f0d9a took 33.3 minutes on two threads and 58.5 of CPU, most of it in
timing repair of paths that missed by up to 9.8 ns. How this changes the whole `.ci/run` was not measured here.

## With the logic flow bench

The `.ci/run` of commit 5a056c2 on a clean clone (HOME empty, 8 cores) ended in 58.8 minutes of wall time and 429
minutes of user CPU: 2934 s of specification check and 560 s of faults, SIGNOFF OPEN for the core and SIGNOFF
PASS for the drawn line (runs/signoff_ci.txt). Nothing else ran on the machine. The CPU was not read by bench this
time. The flow bench printed its own figures:

| Bench | Wall time in the run | Core-minutes |
|---|---|---|
| flow (4 threads, beside the other jobs) | 18.7 minutes | 36.6 (the flow's child processes), about 1 more for timing, the gate-level run and power |

The flow bench starts after the jobs of the rows above it, 29 minutes into this run, and it was the last job of
the specification check to end, 51 s after the last loop job (file times in the run folder). The run is 9 minutes shorter than the one of 868c8f8, with the same
analog decks; we have not split that difference by bench.

## With the wire estimates, the loaded benches and the detector buffer

The `.ci/run` of commit b5679fb on a clean clone (HOME empty, 8 cores) took 3907 s (65 minutes) of specification
check, which ended with an error: the five loop samples held codes that no longer suited the loop and stopped
after their held-code run. The run was then stopped in its fault check to start the run of e9df2d5, so its faults
are not measured. A `make crossings` ran beside it at autogroup nice 19 and took little CPU while the CI jobs were
busy. CPU read from /proc every 5 s and summed by run folder:

| Bench | Runs | Core-minutes | In the run of 868c8f8 |
|---|---|---|---|
| loop, nominal corners | 3 | 153 | 144 |
| duty, mismatch samples | 10 | 71 | 48 |
| blocks | 3 | 58 | 42 |
| flow (4 threads) | 1 | 38 | |
| code_step | 3 | 37 | 42 |
| fault bbpd_pins_swapped, until stopped | 3 | 35 | 35 |
| loop, mismatch samples (stopped early) | 5 | 22 | 72 |
| duty, nominal corners | 3 | 21 | 15 |
| ccdc, mismatch samples | 10 | 18 | 13 |
| fault ccdc_pair_code_swapped, until stopped | 3 | 13 | 13 |
| overrun | 3 | 11 | 13 |
| standby | 1 | 11 | 12 |
| fine bench of the drawn line | 3 | 7 | 6 |
| bbpd | 3 | 6 | |
| ccdc, nominal corners | 3 | 4 | 4 |
| set-up, pytest, RTL tests, logic bench, DRC and LVS | | 2 | 1 |
| total read | | 505 | 457 |

With the loop samples at their full 72 core-minutes and the faults to their end (about 110), a whole run needs
about 600 core-minutes, which eight cores take in 75 minutes at the very least. So this machine cannot run CI under
75 minutes as it stands. What grew:

- The loop corners run two more held runs each (the anchor of the model and the trim of the settling run's
  cells), about 7 CPU-minutes a corner.
- The duty bench now runs the whole core with its wire estimates, div4, detector and replica, and reads a later,
  settled period: 7 to 8 minutes a run against 5.
- The flow bench took 26.5 minutes of wall time beside the other jobs (18.7 in the run of 5a056c2).

What would cut it without weakening a check:

- The bbpd fault reruns the whole blocks bench at three corners (about 100 core-minutes in full) to fail
  `cold_lock_50`; a fault aimed at a row of a short bench would take minutes.
- The settling run is the longest piece of each loop corner, and the two held runs before it could run beside
  the sweep.

The `.ci/run` of e9df2d5 (the same design, with the samples' codes mended) took 4116 s (69 minutes) of
specification check on the same 8 cores, and its fault check ran on beyond 70 minutes into the run.

## With the detector's sense rows

The `.ci/run` of commit f747e74 on a clean clone (HOME empty, a copy of shared/ beside it, 8 cores, nothing else
running) passed in 5124 s (85 minutes): 4272 s of specification check and 805 s of faults, SIGNOFF OPEN for the
core with only the rows of signoff/pending missed, and SIGNOFF PASS for the drawn line (runs/signoff_ci.txt). CPU
read from /proc every 5 s and summed by run folder:

| Bench | Runs | Core-minutes | In the run of b5679fb |
|---|---|---|---|
| loop, nominal corners | 3 | 173 | 153 |
| loop, mismatch samples | 5 | 76 | 22 (stopped early) |
| duty, mismatch samples | 10 | 76 | 71 |
| blocks | 3 | 60 | 58 |
| code_step | 3 (four cases each) | 41 | 37 |
| flow (4 threads) | 1 | 40 | 38 |
| duty, nominal corners | 3 | 22 | 21 |
| fault ccdc_pair_code_swapped (duty bench at three corners) | 3 | 20 | 13 (stopped) |
| ccdc, mismatch samples | 10 | 17 | 18 |
| standby | 1 | 11 | 11 |
| overrun | 3 | 11 | 11 |
| fine bench, DRC, LVS and extraction of the drawn line | | 7 | 7 |
| bbpd | 3 | 6 | 6 |
| fault bbpd_pins_swapped (bbpd bench at three corners) | 3 | 5 | 35 (stopped; about 100 in full) |
| ccdc, nominal corners | 3 | 5 | 4 |
| set-up, pytest, RTL tests, logic bench and the logic fault | | 2 | 2 |
| total | | 571 | |

What changed: the fault with the detector's pins swapped is caught by the bbpd bench's sense rows in about 5
core-minutes, where it reran the blocks bench and its model lock runs at three corners (about 100). The corner
crossings and the select-word cases are not part of CI.

Why the run is still over 75 minutes on this machine:

- The specification check used about 546 core-minutes in 71 minutes, 7.7 cores on average, so it is bound by the
  CPU: eight cores cannot take it in under 68 minutes however the jobs are ordered.
- signoff runs each fault's rows with two jobs. The ccdc pair fault reruns the duty bench at three corners, about
  seven minutes of one core each, so it takes two rounds: that set the fault check's 13.4 minutes, beside the
  other two faults.
- With about two minutes of set-up, pytest and the RTL benches before it, the whole run cannot come under about
  83 minutes here. This machine is too small for the 75-minute limit with the checks CI holds today; the two-hour
  cut holds with 35 minutes to spare.

What would cut it without easing a check: a shorter duty bench (it is 106 ns of the whole core and runs sixteen
times, 118 core-minutes with the fault), and a loop job that runs its tables once for the blocks and loop rows of
a corner, which signoff's rule that benches share no results rules out today.

## With the metal tree and the benches as the core

The `.ci/run` of commit d358a9e on a clean clone (HOME empty, the same 8 cores) was read from /proc every 5 s in the
same way, by run folder. Processes shorter than 5 s are missed, and processes whose working folder lies outside the
run folders (the flow's OpenROAD jobs) are not counted, so the table is a lower bound.

| Bench | Core-minutes |
|---|---|
| loop, nominal corners and mismatch samples (slow stopped after its held-code run) | 303 |
| duty, nominal corners and mismatch samples | 109 |
| code_step | 112 |
| blocks | 91 |
| bbpd | 29 |
| ccdc | 19 |
| overrun | 12 |
| standby | 11 |
| fine bench of the drawn line | 10 |
| faults (bbpd pins, ccdc pair, select ready) | 23 |
| select_bank, pd_buffer (20 mismatch samples), out_driver | 10 |
| total counted | 730 |

The whole run took 116 minutes: the specification check 5766 s (96 minutes) and the faults 1120 s, the faults
with three short crossing runs beside them. The load average stood between 11 and 21 from 30 to
80 minutes in: with `-j 8` the loop and code-step jobs each start three or four ngspice processes of their own, so
the cores were shared by up to twenty processes, and the code-step job did not start until about 60 minutes in.
The bbpd bench now carries the receiver, the replica and the detector buffer in front of the sampler and costs
29 core-minutes against about 3. On 8 cores 730 core-minutes take at least 91 minutes, so this machine is too small
for the 85 minutes asked. What would cut it without easing a check: starting the code-step job first (it is the
tail) and the duty
bench's mismatch samples on a shorter transient.

## With the standby park cases

The standby bench now parks the whole core after running at 400, 200 and 50 MHz (three transients of 40, 40 and
100 ns at a 100 ps largest step), and the wake test runs as its own bench, `standby_wake`, started next after the
code-step bench. At typical on commit acfbd79, with other simulations on the machine, the park cases took 13.0
minutes of CPU and the wake test 19.1. A trial of the park cases at the core decks' 20 ps step took about twice
the CPU.

The `.ci/run` of commit 34fb178 on a clean clone (HOME empty, 8 cores, nothing else running) was read from /proc
every 5 s as before. Its specification check took 9739 s (162 minutes) and ended with errors: the blocks bench
passed its 30-minute limit at every corner and the loop bench stopped at typical (doc/notes/standby-power-top-rate.md,
second attempt). It was stopped in its fault check. By run folder, to the end of the specification check:

| Bench | Core-minutes | In the run of d358a9e |
|---|---|---|
| loop, nominal corners and mismatch samples (typical and slow stopped early) | 418 | 303 |
| code_step | 195 | 112 |
| duty, nominal corners and mismatch samples | 180 | 109 |
| blocks (stopped at 30 minutes at every corner) | 137 | 91 |
| processes outside the run folders (the flow's OpenROAD jobs) | 72 | not counted |
| bbpd | 58 | 29 |
| ccdc | 41 | 19 |
| overrun | 20 | 12 |
| fine bench of the drawn line | 18 | 10 |
| standby_wake | 17 | 11 (as standby) |
| standby (park cases) | 14 | |
| pd_buffer, select_bank, out_driver | 21 | 10 |
| total | 1197 | 730 |

Every bench that the change did not touch took 1.5 to 2 times the core-minutes recorded for the run of d358a9e,
with the same decks: the ccdc bench, which holds none of the changed blocks, took 41 against 19. The bbpd bench at
typical took about 20 minutes with three to seven other simulations on the machine, where the table of d358a9e
gives about 10. So the machine ran about half as fast as in that run (or that table counted less), and the whole
`.ci/run` cannot end within the 120-minute cut at this speed. The blocks
bench, which took just over 30 minutes at typical, now has a 60-minute limit. The standby benches add about 15
core-minutes to a run on the faster machine.

## The two-hour cut missed, and the committed tables

The `.ci/run` of acfbd79 did not end within the two-hour cut. This machine now runs the same decks at about half
the speed recorded for the run of d358a9e: the ccdc deck at typical took 178 s of CPU with eight copies side by
side and 167 s with two (`signoff sim signoff/narix.toml ccdc --corner typ`), against 88 s a run in the table of
d358a9e, and every bench that the standby change did not touch took 1.5 to 2 times its core-minutes in the run of
34fb178 above. A copy of that ccdc run with `.option bypass=1` was slower than the plain run (stopped after more
than 250 s against 183 s) and one with `reltol=2e-3` 3% faster, so the solver options give nothing; the time is in
the device evaluations of each step.

Commit bdbb1cb cuts what reruns without a new result:

- The loop bench's nominal runs take their tables from the committed model parameters of their corner, as the
  mismatch samples did, in place of rerunning eight block benches (about 50 core-minutes a corner at this
  speed). The blocks bench of the same run compares every figure the loop takes with its own benches (row
  `params_current`, 0 at all three corners).
- The sweep holds three fine codes either side of the zero-skew code in place of four (14 holds against 18).
- After the held-code run the sweep, the transistor run and both anchoring runs go side by side, and a sample runs
  its fine table beside its held-code run, which shortens each loop job's chain but not its CPU.
- The detector's sense rows read a bench of the bbpd deck's two end runs alone (`bbpd_sense`, about 1.5 minutes
  of CPU a corner), so the pins-swapped fault reruns that bench and not the whole bbpd deck (about 20 minutes a
  corner), and row `bbpd_rail` reads the bbpd run that the blocks bench makes for its model, so the bbpd bench
  runs once a corner where it ran twice.

The `.ci/run` of bdbb1cb on a clean clone (HOME empty, a copy of shared/ beside it, 8 cores, nothing else running,
read from /proc every 5 s and summed by run folder as before) took 171 minutes of wall time and 1174 minutes of
user CPU: about 2 minutes of set-up and tests, 8703 s (145 minutes) of specification check and 1486 s (25 minutes)
of faults, all four caught (runs/signoff_ci.txt). By run folder:

| Bench | Runs | Core-minutes | In the run of 34fb178 |
|---|---|---|---|
| loop, nominal corners | 3 | 249 | 234 (typical and slow stopped early, fast timed out in its settling run) |
| code_step | 3 (five cases each) | 191 | 195 |
| blocks | 3 | 171 | 137 (stopped at 30 minutes) |
| loop, mismatch samples | 5 | 136 | 184 |
| duty, mismatch samples | 10 | 130 | 140 |
| processes outside the run folders (the flow's OpenROAD jobs) | | 82 | 72 |
| duty, nominal corners | 3 | 35 | 40 |
| ccdc, nominal corners and mismatch samples | 13 | 34 | 41 |
| overrun | 3 | 21 | 20 |
| standby_wake | 1 | 20 | 17 |
| fine bench of the drawn line | 3 | 17 | 18 |
| standby (park cases) | 1 | 13 | 14 |
| select_bank, pd_buffer (21 runs), out_driver, bbpd_sense | | 21 | 21 (no bbpd_sense) |
| bbpd (its rows now read the blocks and bbpd_sense benches) | none | 0 | 58 |
| faults: ccdc pair (duty bench at three corners), select ready, bbpd pins (bbpd_sense) | | 37, 9, 4 | stopped |
| total | | 1177 | 1212 (to the end of its specification check) |

The loop bench now runs all three corners to the end: the lock at slow is count 2 without invert, and the
settling run at each corner took 62 to 69 minutes of wall time beside the other jobs. The specification check used
7.8 cores on average, so it is bound by the CPU: at this speed its 1125 core-minutes need at least 140 minutes
on eight cores, and the 85-minute aim needs about 650. The ccdc pair fault, three duty runs two at a time, set
the 25 minutes of the fault check. Three fifths of the CPU is whole-core transient time (the
loop bench's held, anchoring, sweep, transistor and settling runs, the duty bench's thirteen runs, the code-step
bench's fifteen cases, standby and overrun), which costs about 75 s of CPU for each 10 ns at this speed, and most of
its run count is fixed by the specification (ten duty samples, five static-phase-error samples, three corners).
What would still cut it without easing a row: a ccdc bench of the pair as the core holds it, so that the ccdc pair
fault reruns the ccdc bench and not the duty bench at three corners; the block benches' 1.9 ps steps where 5 ps
moves their figures by less than 0.2 ps (the bbpd run-ups already do), with the committed parameters written
again from them.

## KLU, the committed drift tables and the code-step rows outside CI

Commits ef4e667 to edfb754 cut what the run of bdbb1cb spent without a new result, or moved out of the specification
check what the specification does not hold:

- Every simulation of the core takes KLU in place of the sparse solver (`[spice] options` of signoff/narix.toml).
  The held-code deck of the loop bench took 367 s of CPU against 413 s with the same edges to 0.01 ps, and the
  blocks bench at typical found every committed figure equal to its own benches (row `params_current` 0).
- The blocks bench runs its block benches at the corner only, and takes the drift temperatures' tables from the
  committed model parameters, which `python3 -m narix.params` writes in one run with the corner's own figures.
  That drops 28 of the 52 block runs of a CI run. `signoff sim signoff/narix.toml blocks --corner C` on commit
  ef4e667 gave the lock figures of the run of bdbb1cb at every corner (typical 348, 228, 104 and 360 cycles) and
  `params_current` 0.
- The sweep holds six codes each way, from two below the zero-skew code to three above, in place of seven: 145 ns
  in place of 165 at each corner and sample. The flips of the eight sweeps of bdbb1cb lay from one code below to
  two above.
- The ccdc pair fault fails a row of its own bench, `ccdc_pair` (codes 1, 2, 4 and 8, about 1.5 minutes of CPU a
  corner), where it reran the whole-core duty bench at three corners (37 core-minutes, 25 minutes of wall time).
- The code-step rows moved to signoff/code_step.toml and `make code-step` (runs/code_step.md): 191 core-minutes
  of the run of bdbb1cb, for two rows that are open and one that holds.
- The loop bench's chain of held-code, anchoring and settling runs and the flow run under `nice -n -5`, so that the
  longest chains keep their cores while the other runs share theirs.
- The loop decks keep only their probes (`.save`): a settling run had reached 1.2 GB after five minutes, and
  sixteen jobs at a time would otherwise fill the 23 GB of this machine.

A `.ci/run` of commit d6da5d2 (these changes with `-j 8`, and the loop's sweeps, transistor runs and samples and
the block benches under `nice -n 5`) was stopped 52 minutes in. By then it had used 391 core-minutes: duty samples 118 (11.8 a run against 13 in the run of bdbb1cb), blocks
111 at three corners (171 before), duty corners 35, loop corners 68 and samples 28 so far. The loop jobs had
started 27 minutes in, and with eight loop jobs holding all eight slots the flow, the standby benches and every
short bench would have started only once a loop job ended, about 90 minutes in, and the flow alone takes about
45 minutes. Commit edfb754 therefore runs sixteen jobs at a time, with the loop bench's chain and the flow under
`nice -n -5` and the loop's other runs (sweeps, transistor runs, mismatch samples) under `nice -n 5`.

The `.ci/run` of edfb754 on a clean clone (HOME empty, 8 cores, nothing else running, read from /proc every 5 s)
ended 113 minutes after it started, with 860 core-minutes: the specification check 6422 s and the faults 220 s,
all four caught (runs/signoff_ci.txt). It ended with SIGNOFF FAIL because all thirteen duty runs and the
standby_wake run passed the wall-clock limit of their decks (30 and 45 minutes, the duty runs killed after about
ten minutes of CPU each), with sixteen jobs sharing the cores; the limits are now 90 and 120 minutes. By run folder:

| Bench | Core-minutes | In the run of bdbb1cb |
|---|---|---|
| loop, nominal corners | 242 | 249 |
| loop, mismatch samples | 133 | 136 |
| blocks | 109 | 171 |
| duty, mismatch samples (killed at 30 minutes) | 107 | 130 |
| processes outside the run folders (the flow's OpenROAD jobs) | 83 | 82 |
| ccdc, mismatch samples and corners | 41 | 34 |
| duty, nominal corners (killed at 30 minutes) | 32 | 35 |
| overrun | 21 | 21 |
| fine bench of the drawn line | 17 | 17 |
| standby_wake (killed at 45 minutes) | 15 | 20 |
| standby | 11 | 13 |
| select_bank, pd_buffer, bbpd_sense, ccdc_pair, out_driver | 25 | 21 |
| faults: select ready, ccdc pair (ccdc_pair bench), bbpd pins | 9, 5, 4 | 9, 37, 4 |
| code_step | none (make code-step) | 191 |
| total | 860 | 1177 |

The mismatch samples' sweeps under `nice -n 5` were the last runs to end, about 110 minutes in, so the loop's
other runs now take the default priority. With the duty and wake runs ended rather than killed, the run would take
about 15 more core-minutes, so about two minutes more. This machine still runs the whole `.ci/run` in about
115 minutes, under the two-hour cut by a few minutes and well over the 85-minute aim. What would cut it further:
the bbpd bench (about 22 minutes of CPU a corner in the blocks bench, most of it the run-ups' bisections), the
flow's detailed routing (about 60 minutes of CPU, 2,900 violations after its first pass), and a loop bench whose
nominal runs start from committed zero-skew codes and anchors, so that its settling run starts at once.
