Design review
=============

The plan was reviewed before design work by passes that had only the requirements and the plan. Each finding below
is a failing case that the reviewers could show. The table keeps the case, its severity, what the design does about
it, and the test or run that covers it. A finding whose test comes with a later part says so and stays open on the
pending list (signoff/pending). The logic bench is ``python3 -m narix.logic_bench``, the RTL around the
phase-domain model in cocotb.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A 300 ns loop run gives 15 updates, fewer than lock detect needs, and a whole-transistor settling run takes
       about an hour a corner, so eight of them do not fit in CI.
     - high
     - The loop bench has two runs at every corner: a settling run with behavioural cells fitted to the corner's
       CCDC bench, and ten reference cycles on transistors alone from the lock codes. Tracking acts on the PD sample
       of the same ``clk_div`` edge and lock detect takes 8 updates.
     - rows ``lock_typical``, ``lock_typical_transistors``, ``lock_corners``, ``lock_corners_transistors``;
       ``make loop-full`` (recorded in runs/)
   * - 2
     - The receiver delay (100 to 200 ps) is outside the loop, so the replica aligns with the receiver output and
       not with the pin.
     - high as reported
     - No receiver copy in the feedback, because the data receivers delay the data by the same amount. The front end
       ``rx_front`` is the same cell, with the same load, as a data receiver, and the static phase error is the skew
       between its output (``fe``) and the replica output (``fb``).
     - loop bench: a second ``rx_front`` sits on the pad as the data receiver and ``static_phase_error_ps`` is taken
       between ``fe`` and ``fb``
   * - 3
     - Standby crossed clock domains unsafely: the wake write could never pass a stopped ``clk_div``, and the gate
       could cut a runt into div4.
     - high
     - Standby is a request that the controller acts on. It parks, clears ``run`` and keeps the codes. The core
       gate closes only while the input is low, and div4 and the counters are held in static reset while parked.
       Wake clears the park flop asynchronously with a synchronised release, then blanks 16 reference cycles and
       tracks without a search.
     - logic bench case ``wake_after_drift`` (``clk_div`` stopped while parked); RTL bench ``tests/rtl/tb_cdc.sv``;
       row ``standby_wake`` (``standby`` bench, four parks and wakes at spread input phases)
   * - 4
     - The code-change window after the receiver edge cannot be met at 400 MHz, because the flop path spreads 2.3
       times from fast to slow.
     - high
     - ``code_bank`` registers count, ``invert`` and ``bypass`` on ``clk_div_b``, the reference edge two cycles
       after the ``clk_div`` edge, so the logic has two reference periods. Coarse and fine arrive as thermometer
       selects.
     - ``code_bank`` bench; the flow's slack rows (open until the flow exists)
   * - 5
     - A count carry reloaded coarse one step too far, and an edge in flight could see the new coarse with the old
       count.
     - medium
     - The tracking logic reloads the lower code by ratio − 1 the other way, so the delay moves by one LSB, and it
       never carries into count. The ratios are learned by the search at two adjacent upper codes. The select
       bank carries a coarse and fine carry with its edge.
     - RTL bench ``tests/rtl/tb_track.sv`` (carry cases); logic bench cases ``count_held_while_locked`` and
       ``count_drift_coarse_end``; ``code_step`` bench (``make code-step``), rows ``code_step_edge`` and ``code_step_pulse``
   * - 6
     - Lock-time budgets left out lock detect and the PD pipeline, and the model could not see a 30 °C drift.
     - medium
     - Budgets carry the guard, ratio searches, pipeline and lock detect. The ``blocks`` bench runs the line, ring
       and fixed-path benches at the corner temperature and 30 °C inward, and the model interpolates between them.
     - rows ``cold_lock_50``, ``cold_lock_400``, ``relock_standby`` (``blocks`` bench, model around the RTL)
   * - 7
     - A lock could sit at the bottom of the delay range and then run out of range after 30 °C of drift.
     - high
     - The search starts at a guard preset (count 2, or coarse 3 in bypass), and the lock keeps count c−2 of the
       bracket, so coarse sits 4.4 to 9 steps up. ``cal_fail`` is set only when both ``invert`` settings still read
       alike two coarse steps up.
     - logic bench cases ``cal_fail``, ``invert_retry``, ``warm_drift_bypass``; rows ``cover_count_50``,
       ``cover_bypass_250``
   * - 8
     - Multi-bit register fields crossed bit by bit, so an override of count 31 to 32 could give 63 or 0.
     - medium
     - FORCE, TRACK, the code snapshot and the state cross by toggle handshake, and a write waits for the
       acknowledge while ``clk_div`` runs.
     - logic bench case ``override_readback`` (writes at seeded random ``pclk`` phases); RTL bench
       ``tests/rtl/tb_cdc.sv``

Second review
-------------

A second reading of the plan, with no simulation, gave six more cases. Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A count carry while tracking places the sampling edge about 440 ps late for two reference cycles, because
       the coarse selects act at the ``clk_div`` edge and the new count only at the bank strobe.
     - high
     - Tracking never carries into count, and count changes only while ``locked`` is low (finding 9). The select
       bank carries a coarse and fine carry with its edge.
     - logic bench cases ``count_held_while_locked``, ``count_drift_coarse_end``; ``code_step`` bench (``make code-step``), rows
       ``code_step_edge`` and ``code_step_pulse``
   * - 2
     - The transistor run starts at preset codes and lasts ten cycles, so it measures the preset and cannot see a
       60 ps detector offset of a mismatch sample.
     - medium
     - The static phase error now comes from held-code runs: one at the model's codes gives the loop's own fixed
       delay and its zero-skew fine code, and a sweep of three codes either side reads the detector's own flip.
     - rows ``static_phase_error`` (5 samples) and ``static_phase_error_corners``; ``tests/test_sweep.py``
   * - 3
     - The second fine search needs up to two coarse steps of fine range, but the plan gave 1.2 to 1.6.
     - high
     - The fine line is sized for at least 2.1 coarse steps at every corner (2.5 typical, 2.3 slow, 2.6 fast in
       its bench).
     - project row ``fine_over_coarse_search`` of signoff/fine_line.toml (``fine`` bench on the extracted layout,
       min 2.1; 2.22 typical, 2.18 slow, 2.35 fast)
   * - 4
     - A healthy part sets ``cal_fail`` when rise and fall delays differ and the guard puts a feedback edge beside
       the reference edge, since both ``invert`` settings then read alike.
     - medium
     - The search raises the guard by two coarse steps and tests both settings again before it sets ``cal_fail``.
       The model carries separate delays for the rising and the falling input edge.
     - logic bench case ``invert_retry``
   * - 5
     - The overrun flag alternates when every second trigger is missed, or sticks if the core holds it, so the
       search either misses it or never clears it.
     - medium
     - The core's ``overrun`` is the OR of both cells since the last ``clk_div`` edge, held for one ``clk_div``
       period (``spice/overrun_window.sp``).
     - rows ``overrun_window`` and ``overrun_false`` (``overrun`` bench, alternate triggers missed); logic bench
       case ``overrun_alternates``
   * - 6
     - A loop stuck at the end of its range, or a stuck detector, reports lock, and warming can take a bypass lock
       there.
     - high
     - ``locked`` needs both detector decisions inside its 8-update window and drops when tracking is blocked at
       an end code. The six-step bypass guard was not taken (finding 12).
     - ``tests/rtl/tb_track.sv``; logic bench cases ``loss_of_lock``, ``bypass_end_blocked``,
       ``warm_drift_bypass``

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 9
     - At 200 MHz count 3 the cell delay passes half a period, so a count carry (coarse 31 to 28, fine −11) lets an
       edge started under the old count meet the new coarse code and land 426 ps early.
     - high
     - Tracking never carries into count and count changes only while ``locked`` is low. The select bank
       (spice/select_bank.sp) puts the fine line ahead of the coarse line and loads the fine and coarse selects
       from one bank of latches at the combiner edge, behind a settling delay.
     - logic bench case ``count_drift_coarse_end`` (a drift reaches a coarse end, ``locked`` drops and a new
       search follows); ``code_step`` bench (``make code-step``) at every corner, rows ``code_step_edge`` and ``code_step_pulse``
   * - 10
     - A sweep that steps the fine code faster than the decisions arrive, or reads a decision a code late, reports
       the passing side of the flip.
     - high
     - Each code is held for one reference period, switched a quarter period after the rising edge has left the
       fine line, so the next edge and its decision belong to that code alone. The sweep runs up and down and the
       figure is the larger skew of the two codes either side of any flip.
     - ``tests/test_sweep.py`` (thresholds of each sign, both directions, no flip); row ``static_phase_error``
   * - 11
     - A sweep window centred on the nominal lock point misses a mismatch sample's own flip.
     - medium
     - Each sample holds fixed codes near the middle of the fine line (the nominal typical lock moved there), runs
       its own held-code run and fine table, and sweeps three codes either side of its own zero-skew code. The run
       fails when no flip lies in the window, or when the sample's zero-skew code falls outside it.
     - row ``static_phase_error`` (5 samples)
   * - 12
     - A six-step bypass guard at the fast corner just above 250 MHz leaves the lock past what the second fine
       search reaches, so a healthy part sets ``cal_fail``.
     - medium
     - The bypass guard is three coarse steps. A coarse search that tops out goes on to fine before ``cal_fail``.
     - logic bench cases ``bypass_top_251_fast``, ``warm_drift_bypass``
   * - 13
     - ``locked`` stays high when the input clock stops, because both drop rules need ``clk_div``.
     - medium
     - A ``pclk``-domain monitor behind ``clock_alive`` clears ``locked`` and sets ``lost_lock``. When the clock
       returns the controller blanks 16 reference cycles and qualifies lock again.
     - logic bench case ``no_input_clock``; RTL bench ``tests/rtl/tb_cdc.sv``

Review of the code-version scheme
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - Switching selects while the coarse line is idle still throws a 110 ps pulse at the old turning cell, and a
       five-cell move settles over 0.8 ns with narrow pulses.
     - high
     - One-cell moves keep the slow deselect, and the select bank moves the coarse selects about 0.4 ns after a
       combiner edge, well ahead of that edge in the coarse line. Moves of several cells (in the search, and on a
       restart, override or load) go out as two words on consecutive ``clk_div`` edges. Going up, the first word
       opens the pass selects of the new cells and the second passes the old turning cell. Going down, the first
       turns the new cell and the second idles the cells beyond it. Each word is built from the selects in force,
       so a move one edge later cannot jump, and a search decision waits one more edge for the second word
       (doc/notes/coarse-multi-move.md).
     - ``code_step`` bench (one-cell carries, ``make code-step``), rows ``code_step_edge`` and ``code_step_pulse``; ``tb_search`` in
       ``make rtl-test``, which checks at every ``clk_div`` edge that a change of
       ``coarse_sel`` alters at most one select at or below the higher of the two turning cells and that the word
       settles to the thermometer of the code (cases ``coarse_moves_sequenced_in_search``,
       ``restart_during_coarse_move``, ``coarse_moves_back_to_back``). No transistor run steps a two-word move.
   * - 15
     - A fine copy clocked at the coarse output reads a code that the next combiner edge has already replaced.
     - high
     - The fine line runs first, and both lines take their selects from one bank loaded at the combiner edge, so no
       copy is made later. The edge before a carry then has half a period, less the settling delay and the fine
       line, to pass its coarse turning cell, which fails at 400 MHz above the lower coarse codes (pending
       ``code_step_edge``; spice/select_bank.sp, doc/notes/select-bank.md).
     - ``code_step`` bench (``make code-step``) at 400 MHz in bypass, rows ``code_step_edge`` and ``code_step_pulse``

Review of the landed loop
-------------------------

The loop bench of the first closed loop was rerun at typical and its waveforms read.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - The static phase error read the model's start error (79 ps at typical), and the behavioural cells sat
       about 50 ps from the transistor cells in the loop.
     - high
     - The held-code run gives the loop's own fixed delay, which the model takes. The behavioural cells take the
       in-core delay of the cell that makes the rising output edge, from the same run. The settling run starts 16
       LSB from the zero-skew code.
     - rows ``static_phase_error_corners``, ``model_agreement``; figures ``sweep_flip_fine`` and
       ``settle_rest_fine`` of the ``loop`` bench
   * - 17
     - The counter gave no done for codes 31 and 63 in two of five mismatch samples.
     - high
     - See doc/notes/ccdc-design.md.
     - rows ``ccdc_count`` (10 samples) and ``ccdc_count_corners``
   * - 18
     - ``clk_out`` periods repeat +5, +6, −5, −6 ps every four reference cycles.
     - low
     - See doc/notes/clk-div-pattern.md.
     - ``clk_pattern`` bench
   * - 19
     - The settling run had 101 co-simulation time reversals, the largest 12.6 ps.
     - low
     - Their count and size are printed beside the settling figures, and a reversal of 20 ps or more fails the run.
     - figures ``settle_reversals`` and ``settle_reversal_max_ps`` of the ``loop`` bench
   * - 20
     - The two loop scripts imported each other, so a bench error escaped its handler as a traceback.
     - medium
     - ``narix/spice.py`` holds the runner and constants, ``narix/model.py`` the model, ``narix/blocks.py`` and
       ``narix/loop.py`` the benches and ``narix/bench.py`` the command; no module imports one above it.
     - pytest (``tests/test_loop.py``, ``tests/test_sweep.py``)
   * - 21
     - CI took 45 minutes, mostly five mismatch samples each running the whole loop bench.
     - medium
     - A sample runs the fine table, the held-code run and the sweep only, and the settling run ends when lock is
       asserted. The loop bench's tables and the blocks bench's drift tables come from the committed model
       parameters, whose corner figures the blocks bench holds equal to its own benches. The detector's sense rows,
       the ccdc pair and their faults run on short benches of their own, and the code-step rows run outside CI
       (``make code-step``).
     - doc/notes/ci-time.md; row ``params_current``
   * - 22
     - The ccdc bench used a 20 ps step, 25 points a ring cycle.
     - low
     - See doc/notes/ccdc-design.md.
     - ``ccdc`` bench
   * - 23
     - ``make typ`` failed for a new user, because ``signoff sim`` exits 1 on the rows still missed.
     - medium
     - ``make typ`` keeps the exit status of ``signoff sim`` and prints signoff/pending after it, and the README
       says that it exits non-zero while a row it prints is open (finding 25 of the later review).
     - README; ``make typ``

Review after the drawn fine line landed
---------------------------------------

The numbers follow that review. Finding 21 (the supply) is not covered yet and stays on the pending list
(``supply_jitter``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - No net between blocks in ``narix_core`` or inside ``select_bank`` carried a wire estimate, so a fine select
       that crossed mid-rail 158 ps before its edge entered the fine line could arrive after it once 25 to 40 fF
       of route were added.
     - high
     - doc/floorplan.md places every block and gives every route a length at 0.2 fF/µm, and each net carries its
       ``cw_*``. Under its 56 fF route the bank's ``pulse_n``, driven from ``pulse``, fell only to 0.40 V and no
       latch opened, so ``pulse_n`` has its own driver (doc/notes/select-bank-pulse-load.md). The select then
       settles 130, 190 and 96 ps (typical, slow, fast) before its edge enters the fine line, so the latch
       outputs need no buffer.
     - ``select_bank`` bench at every corner (figure ``settle_margin``); ``code_step`` bench (``make code-step``) at every corner,
       rows ``code_step_edge`` (pending) and ``code_step_pulse``
   * - 17
     - Block benches were not loaded by their next stage (the fine line bench ended in the inverter of a settling
       delay that no longer exists, the combiner bench in an inv_1 where the bank's first stage is an inv_2), and
       the model's tables came from them.
     - medium
     - Every block bench drives the cells, fan-out and wire of the core's own next stage (table in
       doc/notes/bench-loads.md), the fine line benches are driven by the bank's last settling stages and end in
       its coarse-line buffer and first coarse cell, and the duty bench runs an instance of ``narix_core``.
       Loading ``clk_div_b`` as in the core showed that the code bank's TSPC flops lost a rising bit at fast on
       the slower strobe, so div4 now drives it with an inv_8 (doc/notes/code-bank-strobe-edge.md). The model's
       tables were regenerated by tests/cases/make_model_cases.py (now narix/params.py), and the loop bench takes its tables from the
       benches of its own run.
     - doc/notes/bench-loads.md; rows ``duty_*``, ``overrun_window``, ``overrun_false`` at every corner;
       ``model_agreement``
   * - 18
     - The static phase error was judged at the replica, whose wire was cap_cmim while the tree's was fixed
       capacitors, and ``rep_err`` read +16.4 ps at slow and cold and −15.8 ps with slow transistors and fast
       passives.
     - high
     - Replica and tree model share one wire element (spice/tree_wire.sp) and the same buffers, and ``rep_err``
       reads 0.5, 0.6 and 0.6 ps at typical, slow and fast in the ``out_driver`` bench with the detector
       buffer as the replica's load. The sweep's ``static_phase_error_ps`` is taken at a leaf of the receiver
       tree against the data receiver copy, with the replica's figure beside it. Reading it there showed the
       detector's reference 12.8 ps behind the lanes' data, because ``fe`` carried the standby gate and the
       sampler's clock, so ``fe`` and ``fb`` now each carry exactly a lane's receiver load and reach the
       detector through matched halves of a detector buffer (doc/notes/loop-input-path.md). In the ``.ci/run``
       of b5679fb the static phase error at the leaf read 14.5, 19.6 and 8.7 ps (15.0, 20.5 and 9.4 ps at the
       replica).
     - rows ``static_phase_error`` (5 samples) and ``static_phase_error_corners``; ``out_driver`` and
       ``pd_buffer`` benches at the corners and ``make crossings`` (runs/crossings.md)
   * - 19
     - ``model_agreement`` read 25% at typical: the model's fixed delay was anchored at the held codes, seven
       codes from the lock, and the settled cycle was the last exit from the window on traces of unequal length.
     - medium
     - The model is anchored at the zero-skew code by a held run there, the settling run's behavioural cells
       are trimmed to the transistor core at the same codes, the model's trace starts at the ``clk_div`` edge
       where tracking begins, and both parts of the row are taken over the cycles both traces have. The 5 and
       11 ps steps of the core were numerical, from the 20 ps time step of the core decks. The row stays
       pending after this third attempt, at 22.2, 21.6 and 4.2% in the ``.ci/run`` of b5679fb
       (doc/notes/model-agreement-typical.md).
     - row ``model_agreement`` (pending) and its figures ``settle_error_cycles_pct`` and
       ``settle_error_rms_pct``
   * - 20
     - One select bank cannot meet the code-step rows, and the bench drives its 63 selects from sources that
       switch together.
     - high
     - In part: every case of the code-step bench drives the selects from kit flops on a stand-in of the logic's
       ``clk_div`` tree, once per ``clk_div`` with the bits' own skew, through a carry each way, and the corner's
       collision case also through fine steps of 4 and 8 LSB (doc/notes/select-word-collision.md). One bank still
       misses the code-step rows; the selects that travel with the edge come later.
     - ``code_step`` bench (``make code-step``), rows ``code_step_edge`` and ``code_step_word`` (both pending) and ``code_step_pulse``
   * - 21
     - Every bench runs from an ideal supply, so the period pattern and the jitter are ideal-supply figures.
     - medium
     - Not covered yet: a package and grid model with the logic's current.
     - pending ``supply_jitter``
   * - 22
     - The clock monitor sampled a heartbeat with ``pclk`` and aliased: with a 200 MHz input and ``pclk`` at
       25 MHz every sample saw the same level, so ``clock_lost`` set with the clock running and pinned the
       sequencer in BLANK.
     - high
     - Echo monitor: ``pclk`` toggles a probe that ``clk_div`` returns through two flops, and a lost clock is
       no echo within 128 ``pclk`` cycles. The longest echo is 100 cycles by count of the flops (``clk_div`` at
       6.25 MHz, ``pclk`` at 200 MHz) and 63 in the ``tb_cdc`` sweep. See doc/notes/clock-monitor-echo.md.
     - ``tb_regs`` at ``pclk`` of 33.3, 25 (``clk_div``/2 exactly), 24.94, 200 and 10 MHz; ``tb_cdc`` at
       ``clk_div``/2 from eight phases and over 32 ``pclk`` frequencies from 10 to 200 MHz against two
       ``clk_div`` rates; logic bench case ``lock_with_pclk_25``
   * - 23
     - The ``pd_late`` and ``overrun`` cone into the sequencer was 98 levels deep, while the decision arrives
       about half a reference period before the ``clk_div`` edge.
     - high
     - Both candidate next states are computed from registered values, and ``pd_late`` drives only the last
       2:1 selection, a kit multiplexer before each flop (``rtl/narix_decision.sv``): two cell levels from
       ``pd_late`` or ``overrun`` to a flop in synthesis. ``pd_late`` is not registered. See
       doc/notes/logic-depth.md.
     - rows ``flow_setup_slack`` and ``flow_hold_slack`` of the ``flow`` bench
   * - 24
     - The logic missed its budgets: 453 flops, −3.26 ns of setup slack at slow (lock detect alone 74 levels),
       4.06 mW at a 50 MHz ``clk_div``, ``pclk`` root fanout 16.
     - high
     - Lock detect keeps relative positions in registers and decides one update later (worst over the corners
       in the ``.ci/run`` of 5a056c2, model: cold lock 348 cycles at 50 MHz and 232 at 400 MHz, relock 104);
       thermometers by per-bit compares; the register block on a gated ``pclk`` branch;
       the code snapshot crosses only on a read, with wait states; the search registers behind their own
       clock gate. See doc/notes/logic-depth.md and doc/notes/register-power.md.
     - rows ``flow_setup_slack``, ``flow_power`` and the goal ``total_power_200_mw``; rows ``cold_lock_50``,
       ``cold_lock_400`` and ``relock_standby``
   * - 25
     - Project code judged what ``signoff`` judges: narix/crossings.py parsed the limits and held each crossing's
       figures against the rows, and narix/rows.py decided ``make typ``'s exit from the verdict lines.
     - medium
     - signoff/crossings.toml includes signoff/narix.toml and adds the four crossing corners, and ``make
       crossings`` runs one ``signoff sim`` a crossing and keeps what it printed. ``make typ`` keeps the exit
       status of ``signoff sim`` and prints signoff/pending. Both scripts and their tests are gone. The blocks
       bench now takes its relock drifts from the corner's temperature, so it runs at the crossings too.
     - runs/crossings.md; no file of the project parses a verdict
   * - —
     - Lesser points: a write of ``bypass`` moved count and ``bypass`` on the edge where ``locked`` fell, and a
       reset of ``presetn`` alone delivered the reset TRACK ratios after an odd number of TRACK writes. A cold
       lock in bypass with CTRL.bypass written before reset ended with the sticky overrun set, because the
       guard preset first went out with the count active.
     - low
     - ``locked`` falls one edge before count and ``bypass`` move; every crossing is reset by ``rst_n`` at both
       ends, so ``presetn`` resets only the register contents; the codes leave reset neutral (bypass, every code
       0) and the guard goes out in the mode the register asks for. See doc/notes/logic-bypass-write.md,
       doc/notes/presetn-track-ratios.md and doc/notes/logic-reset-mode.md.
     - ``tb_search`` (bypass write under a lock), ``tb_regs`` (``presetn`` alone), logic bench case
       ``cold_bypass_status``

Review of the plan revised after the fine line landed
-----------------------------------------------------

The numbers follow that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - ``pd_late`` fans out to tens of flops, and near the flip a sampler without regeneration can leave an
       intermediate level, so flops with different thresholds could take a bitwise mix of two next states.
     - medium
     - The retiming flop (``nx_tspc_dffk``) is static and regenerative and has half a reference period to resolve.
       Stepped 0.05 ps across both flips, ``late`` was within 0.0007% of a rail 1.25 ns after the retiming edge
       at slow, 0.0002% at typical and 0.00001% at fast.
     - row ``bbpd_rail``, from the ``bbpd`` deck that the ``blocks`` bench runs at each corner
   * - 27
     - Nothing times the select word against the bank's load pulses, so near some input frequency a pulse lands
       on a moving word and at a carry one edge lands up to 110 ps off with ``locked`` high.
     - high
     - The controller holds the word a whole ``clk_div`` period and toggles ``sel_ready`` with it, and the bank
       loads only after the toggle has passed two flops clocked at the end of its own pulses
       (doc/notes/select-bank.md). At the collision frequencies no load meets a moving word; the carries there
       still land 28.1 ps off at typical from the single bank's first edge through a turned coarse cell
       (finding 20), so row ``code_step_word`` is pending.
     - row ``select_bank_load_edge`` of the ``select_bank`` bench with the fault ``select_ready_one_flop``;
       row ``code_step_word`` of the ``code_step`` bench (pending, ``make code-step``); RTL case ``sel_ready_toggles_with_select_word``
       and logic bench verdict ``sel_ready_every_edge``
   * - 28
     - The plan's ``pd_late`` budget put the clock tree's insertion on the wrong side. Setup has half a reference
       period plus the insertion, hold half a period less it, and a max-delay bound never checks hold.
     - medium
     - The flow's SDC launches ``pd_late`` and ``overrun`` from a virtual clock on the falling reference edge and
       gives ``clk_div`` the latency of div4, so OpenSTA checks both setup and hold; the tree's insertion delay
       at slow is printed and bounded. See doc/notes/logic-flow.md.
     - rows ``flow_setup_slack`` and ``flow_hold_slack`` of the ``flow`` bench
   * - 29
     - The register clock would never gate in lock, because the codes change at every update while one
       toggle handshake takes 70 to 90 ns.
     - medium
     - The snapshot crosses only on a read, with wait states while ``clk_div`` runs and the held copy when it has
       stopped; synchronisers and the monitor are on the ungated branch.
     - ``tb_regs`` (40 µs of lock with no edge of the gated register clock); row ``flow_power``
   * - 30
     - A logic ceiling of 1.8 mW left almost nothing of the 3 mW for the core's wire loads and later steered
       selects.
     - medium
     - The logic must stay under 1.6 mW, and 0.6 mW is its stretch row.
     - row ``flow_power`` and the goal ``total_power_200_mw``

Review after the real loads landed
----------------------------------

The numbers follow that review and the review of the plan revised after it. Findings 37 to 43 and 46 concern the
logic, the flow and the measurement code, and 42 and 47 the model's settling figures; they are not covered yet.
With these fixes the model's lock at slow moved to ``invert`` set, where the loop bench stops after its held-code
run and one relock case of the model searches; both are open rows in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 31
     - The receiver tree in the benches was a second copy of the replica, both of poly resistors, so the replica's
       error read near zero by construction and followed the resistor corner.
     - high
     - The tree is kit clock buffers and metal routes with their resistance and capacitance per µm
       (doc/floorplan.md, Receiver tree); the replica is one root-to-leaf path of it. ``rep_err`` is
       +2.6, -2.7 and +4.5 ps at typical, slow and fast, +3.3 ps at slow and cold, -0.2 ps at fast, hot and low
       supply, and +1.6 ps with the metal capacitance 10% high (out_driver bench, schematic).
     - row ``rep_err`` of the ``out_driver`` bench; crossings of ``make crossings`` with ``metal_high``
   * - 32
     - No row read ``rep_err``, the detector buffer's ``added_mismatch`` or the select bank's settling margin.
     - high
     - Project rows on each at every corner.
     - rows ``rep_err``, ``added_mismatch``, ``added_mismatch_spread`` and ``settle_margin``
   * - 33
     - ``fb`` rose in 76 ps where ``fe`` rose in 33 ps, a trim on ``fe_n`` took back most of it, and what was
       left moved with the replica.
     - medium
     - The replica's lane buffer is an sg13g2_buf_16, so ``fb`` rises in 30, 37 and 25 ps where ``fe`` rises in
       32, 44 and 24 ps (typical, slow, fast). The trim is gone and the two halves are one circuit.
       ``added_mismatch`` is +1.3, -0.7 and +3.1 ps (pd_buffer bench of the ``.ci/run`` of d358a9e, schematic). The
       bbpd deck and the bbpd_sense bench drive the sampler through both halves and their wires.
     - rows ``added_mismatch`` and ``added_mismatch_spread``; ``bbpd`` deck (``blocks`` bench), ``bbpd_sense`` bench
   * - 34
     - Benches loaded or driven unlike the core: select_bank.sp, fine.sp, out_driver.sp and coarse_line.sp.
     - medium
     - Each as the core has it (doc/notes/bench-loads.md).
     - the bench-load table
   * - 35
     - At ss, 1.14 V and -40 °C the select bank found no operating point, and a global ``rshunt`` hid it.
     - low
     - The bank's latches start from a ``.nodeset`` in the deck, and the deck solves with KLU; no shunt
       (doc/notes/select-bank-bench-as-core.md). At slow and cold the settling margin is 137.8 ps.
     - ``select_bank`` bench at ``slow_cold`` in ``make crossings``
   * - 36
     - The mismatch samples of the loop ran at codes pasted from a run.
     - low
     - Each sample starts from the codes that the model's committed parameters of its corner give
       (narix/params/, written by ``python3 -m narix.params``), and finds its own zero-skew code from there. The five
       samples gave 12.8 to 22.3 ps in the ``.ci/run`` of d358a9e. The nominal runs take their tables from the same
       file, and the blocks bench counts every figure there that differs from its own benches.
     - loop samples; row ``params_current``; ``tests/test_loop.py``
   * - 44
     - Two minimum stages per detector-buffer half gave a σ of 4.5 ps of added skew at typical.
     - medium-high
     - The receiver's standby stage takes ``fe_n`` from the buffer's first stage, so that stage is a whole
       nx_inv_2, and the second stage is an nx_inv_4. Twenty mismatch samples at typical give σ 2.16 ps (range
       -3.4 to +5.0 ps, ``.ci/run`` of d358a9e), taken into the static phase error at three sigma.
     - row ``added_mismatch_spread`` (20 samples)
   * - 45
     - A stronger last replica stage with its delay restored by cap_cmim broke the 5 ps at ss with bcs passives.
     - medium
     - The delay is restored with eleven sg13g2_inv_1 inputs on the lane buffer's input and the replica's routes
       are metal like the tree's; one crossing moves the metal capacitance of tree and replica by 10% together.
     - row ``rep_err``; crossing ``metal_high``

Found in the project's own runs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Parked after running at 400 MHz, the detector buffer, sampler and receiver standby stage switched on
       ``fe``: 62.6 µW against 50.
     - high
     - ``sleep`` stops the sampler and settle stages of both buffer halves.
     - row ``power_standby``, worst of three park cases
