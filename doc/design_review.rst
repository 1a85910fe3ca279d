Design review
=============

The plan was reviewed before design work by passes that had only the requirements and the plan. Each finding below
is a failing case that the reviewers could show. The table keeps the case, its severity, what the design does about
it, and the test or run that covers it. A finding whose test comes with a later part says so and stays open on the
pending list (signoff/pending).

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
     - Standby is a request that the controller acts on. The core gate closes only while the input is low, and
       div4 and the counters are held in static reset while parked.
     - open: the standby logic, the standby bench and the park-and-wake core bench come with the controller's
       register block (pending ``standby_logic``)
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
     - The tracking logic reloads the lower code by ratio − 1 the other way, so the delay moves by one LSB. Edge
       ordering across a count carry is open (second review, case 1).
     - RTL bench ``tests/rtl/tb_track.sv`` (carry cases); the code-step bench is pending
   * - 6
     - Lock-time budgets left out lock detect and the PD pipeline, and the model could not see a 30 °C drift.
     - medium
     - Budgets now carry the guard, ratio searches, pipeline and lock detect. The model and its drift tables come
       next.
     - rows ``cold_lock_50``, ``cold_lock_400``, ``relock_standby`` (pending until the model exists)
   * - 7
     - A lock could sit at the bottom of the delay range and then run out of range after 30 °C of drift.
     - high
     - The loop bench chooses its lock codes with the count at or above the guard (count 2) and the fine code inside
       a window that leaves 16 LSB on the side of the step, so tracking has room below the lock.
     - ``narix/tables.py`` (``lock_codes``) with its tests; rows ``cover_count_50``, ``cover_bypass_250``
   * - 8
     - Multi-bit register fields crossed bit by bit, so an override of count 31 to 32 could give 63 or 0.
     - medium
     - FORCE, TRACK, the code snapshot and the state cross by toggle handshake.
     - open: comes with the register block (pending ``register_block``)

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
     - Open. The rule is that count, coarse and fine take effect on one edge, with the new selects applied first to
       the edge launched by the new count. The bank carries only count and modes today.
     - pending ``code_step_bench``
   * - 2
     - The transistor run starts at preset codes and lasts ten cycles, so it measures the preset and cannot see a
       60 ps detector offset of a mismatch sample.
     - medium
     - Open. The transistor run starts at the model's lock codes, so the figure still measures the model's error
       and not the detector's. Each mismatch sample must first bracket its own ``pd_late`` flip.
     - rows ``static_phase_error`` (pending with the extracted fine line); pending ``static_error_bracket``
   * - 3
     - The second fine search needs up to two coarse steps of fine range, but the plan gave 1.2 to 1.6.
     - high
     - The fine line is sized for at least 2.1 coarse steps at every corner (2.5 typical, 2.3 slow, 2.6 fast in
       its bench).
     - project row ``fine_over_coarse_search`` (``blocks`` bench, min 2.1)
   * - 4
     - A healthy part sets ``cal_fail`` when rise and fall delays differ and the guard puts a feedback edge beside
       the reference edge, since both ``invert`` settings then read alike.
     - medium
     - Not built yet. The search must raise the guard by two coarse steps and test both settings again before it
       sets ``cal_fail``, and the model must carry separate rise and fall delays.
     - pending ``start_search``
   * - 5
     - The overrun flag alternates when every second trigger is missed, or sticks if the core holds it, so the
       search either misses it or never clears it.
     - medium
     - Open. The cells hold ``overrun`` from a busy trigger to the next idle one. The core must instead give the OR
       of both cells since the last ``clk_div`` edge, held for one ``clk_div`` period.
     - pending ``overrun_window``
   * - 6
     - A loop stuck at the end of its range, or a stuck detector, reports lock, and warming can take a bypass lock
       there.
     - high
     - ``locked`` needs both detector decisions inside its 8-update window and drops when tracking is blocked at
       an end code. The bypass guard of six coarse steps belongs to the search.
     - ``tests/rtl/tb_track.sv`` (blocked end and stuck detector cases); pending ``start_search``
