// Self-checking testbench of the narix_seq start-up and search around a phase-domain plant.
`timescale 1ns/1ps

module tb_search;

  // DUT
  logic        clk_div = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd_late = 1'b0;
  logic        overrun = 1'b0;
  logic        bypass_mode = 1'b0;
  logic        auto_relock = 1'b0;
  logic        restart = 1'b0;
  logic        override = 1'b0;
  logic [4:0]  force_coarse = 5'd0;

  logic        run;
  logic [5:0]  count;
  logic        invert;
  logic        bypass;
  logic [31:0] coarse_sel;
  logic [30:0] fine_sel;
  logic        sel_ready;
  logic        locked;
  logic [3:0]  state;
  logic [4:0]  coarse;
  logic [4:0]  fine;
  logic [5:0]  fine_per_coarse;
  logic [5:0]  coarse_per_count;
  logic        lost_lock;
  logic        cal_fail;
  logic        overrun_seen;

  narix_seq dut (
    .clk_div, .rst_n, .standby(1'b0), .clock_ok(1'b1), .wake(1'b0), .pd_late, .overrun,
    .bypass_mode, .auto_relock, .override, .restart, .load_track(1'b0),
    .force_count(6'd2), .force_coarse, .force_fine(5'd0), .force_invert(1'b0),
    .ratio_load(1'b0), .ratio_fine_per_coarse(6'd0), .ratio_coarse_per_count(6'd0),
    .run, .count, .invert, .bypass, .coarse_sel, .fine_sel, .sel_ready, .locked, .state, .coarse, .fine,
    .fine_per_coarse, .coarse_per_count, .lost_lock, .cal_fail, .overrun_seen
  );

  always #5 clk_div = !clk_div;

  localparam logic [3:0] S_GUARD  = 4'd1;
  localparam logic [3:0] S_COUNT  = 4'd2;
  localparam logic [3:0] S_COARSE = 4'd3;
  localparam logic [3:0] S_FINE   = 4'd4;
  localparam logic [3:0] S_TRACK  = 4'd5;
  localparam logic [3:0] S_PARK   = 4'd6;

  // PLANT
  // Loop delay in ps. The PD asks for more delay when the delay is short of a whole
  // reference period by less than half a period. invert adds half a period plus a
  // rise and fall skew. A cell overruns when its delay passes a whole period.
  real period, ring, cell_offset, coarse_step, fine_step, fixed_delay, edge_skew;
  bit  stuck, stuck_value;
  int  false_late_count;                       // counts from here read late, with overrun

  function real loop_delay(input int c, input int k, input int f, input bit inv, input bit byp);
    real d;
    d = fixed_delay + k * coarse_step + f * fine_step;
    if (inv)
      d = d + period / 2.0 + edge_skew;
    if (!byp)
      d = d + cell_offset + c * ring;
    return d;
  endfunction

  // signed phase error in ps, negative when more delay is needed
  function real phase_error(input int c, input int k, input int f, input bit inv, input bit byp);
    real d, p;
    d = loop_delay(c, k, f, inv, byp);
    p = d - period * $floor(d / period);
    if (p >= period / 2.0)
      p = p - period;
    return p;
  endfunction

  function bit plant_overrun(input int c, input bit byp);
    if (byp)
      return 1'b0;
    return cell_offset + c * ring > period || (false_late_count > 0 && c >= false_late_count);
  endfunction

  function bit plant_late(input int c, input int k, input int f, input bit inv, input bit byp);
    if (stuck)
      return stuck_value;
    if (false_late_count > 0 && !byp && c >= false_late_count)
      return 1'b1;
    return phase_error(c, k, f, inv, byp) < 0.0;
  endfunction

  // Two-edge latency: the decision read at an edge belongs to the codes set two edges before.
  logic pd_pipe, overrun_pipe;

  // COARSE SELECTS
  // The edge turns in the lowest cell whose select is low, so that cell is the code the
  // line gives, whatever the selects above it hold.
  function int turning_cell(input logic [31:0] word);
    for (int i = 0; i < 32; i++)
      if (!word[i])
        return i;
    return 32;
  endfunction

  function logic [31:0] thermometer(input int code);
    return (32'd1 << code) - 32'd1;
  endfunction

  function logic [31:0] opened_word(input int from, input int to);
    int lower, upper;
    lower = from < to ? from : to;
    upper = from < to ? to : from;
    return thermometer(upper) & ~(32'd1 << lower);
  endfunction

  function int lines_changed(input logic [31:0] old_word, input logic [31:0] new_word, input int top);
    int n;
    n = 0;
    for (int i = 0; i <= top && i < 32; i++)
      if (old_word[i] != new_word[i])
        n++;
    return n;
  endfunction

  // BOOKKEEPING
  int cases = 0;
  int failed_cases = 0;
  int case_errors;
  string case_name;
  int edges;
  int last_move;
  int guard_entry;
  int lock_edge;
  int worst_lock_50 = 0, worst_lock_400 = 0;
  bit fail_seen, guard_raised_seen;
  int coarse_entry_count;
  int moves_up, moves_down;                    // coarse moves of two or more cells
  logic [31:0] previous_coarse_sel;
  logic [3:0] previous_state;
  logic [5:0] previous_count;
  logic [4:0] previous_coarse, previous_fine;
  logic       previous_invert, previous_locked, previous_bypass;
  int         drop_edge, mode_edge, mode_count;

  task check(input bit condition, input string what);
    if (!condition) begin
      case_errors++;
      if (case_errors <= 5)
        $display("  FAIL %s: %s (edge %0d, state %0d, count %0d coarse %0d fine %0d invert %0d)",
                 case_name, what, edges, state, count, coarse, fine, invert);
    end
  endtask

  task begin_case(input string name);
    case_name  = name;
    case_errors = 0;
  endtask

  task end_case();
    cases++;
    if (case_errors != 0)
      failed_cases++;
    $display("case %-34s %s", case_name, case_errors == 0 ? "pass" : "FAIL");
  endtask

  task tick();
    bit search, moved;
    int upper, step;
    previous_coarse_sel = coarse_sel;
    previous_state  = state;
    previous_count  = count;
    previous_coarse = coarse;
    previous_fine   = fine;
    previous_invert = invert;
    previous_locked = locked;
    previous_bypass = bypass;
    @(posedge clk_div);
    #1;
    edges++;
    pd_late      = pd_pipe;
    overrun      = overrun_pipe;
    pd_pipe      = plant_late(count, turning_cell(coarse_sel), fine, invert, bypass);
    overrun_pipe = plant_overrun(count, bypass);
    if (cal_fail)
      fail_seen = 1'b1;

    // decision spacing in the search
    search = previous_state == S_GUARD || previous_state == S_COUNT || previous_state == S_COARSE
          || previous_state == S_FINE;
    moved  = count != previous_count || coarse != previous_coarse || fine != previous_fine
          || invert != previous_invert;
    if (state == S_GUARD && previous_state != S_GUARD)
      guard_entry = edges;
    if (search && state == S_GUARD && coarse == previous_coarse + 2)
      guard_raised_seen = 1'b1;
    if (search && moved && state != S_PARK && !restart) begin
      check(edges - last_move >= 2, "codes moved again before the second edge");
      if (previous_state == S_GUARD && previous_invert == 1'b0 && invert == 1'b1)
        check(edges - guard_entry >= 4 || guard_raised_seen, "guard held under 16 reference cycles");
    end
    if (moved)
      last_move = edges;
    if (state == S_COARSE && previous_state == S_COUNT)
      coarse_entry_count = count;
    check(count == previous_count || !previous_locked, "count moved with locked high");
    check(bypass == previous_bypass || !previous_locked, "bypass moved with locked high");
    check(bypass || count != 0, "count 0 with the count active");
    check(!bypass || count == 0, "count not 0 in bypass");

    // coarse select sequence
    if (coarse_sel != previous_coarse_sel) begin
      upper = turning_cell(coarse_sel);
      if (turning_cell(previous_coarse_sel) > upper)
        upper = turning_cell(previous_coarse_sel);
      check(lines_changed(previous_coarse_sel, coarse_sel, upper) <= 1,
            $sformatf("coarse selects %h to %h change more than one line up to the turning cell",
                      previous_coarse_sel, coarse_sel));
    end
    step = int'(coarse) - int'(previous_coarse);
    if (step >= 2 || step <= -2) begin
      if (step > 0) moves_up++;
      else moves_down++;
      if (previous_coarse_sel == thermometer(previous_coarse))
        check(coarse_sel == opened_word(previous_coarse, coarse),
              $sformatf("coarse %0d to %0d took selects %h", previous_coarse, coarse, coarse_sel));
    end else if (step != 0 && previous_coarse_sel == thermometer(previous_coarse)) begin
      check(coarse_sel == thermometer(coarse), "a one-cell coarse move took more than one edge");
    end
    if (coarse == previous_coarse)
      check(coarse_sel == thermometer(coarse), "coarse_sel did not settle to the thermometer of coarse");
    check({1'b0, fine_sel} == (32'd1 << fine) - 32'd1, "fine_sel is not the thermometer of fine");
  endtask

  // SELECT WORD READY
  // Out of reset sel_ready must toggle at every clk_div edge, and the select word may move only at
  // those edges. Both are watched through every case and judged in the last one. A reset clears
  // both between edges, so a move with the core in reset is not counted.
  realtime edge_time = -1.0;
  logic    ready_before, ready_running;
  int      ready_edges = 0, ready_misses = 0, ready_reset_misses = 0;
  int      word_moves = 0, stray_moves = 0;

  always @(posedge clk_div) begin
    edge_time     = $realtime;
    ready_before  = sel_ready;
    ready_running = dut.core_rst_n;
    #0.5;
    if (ready_running === 1'b1 && dut.core_rst_n === 1'b1) begin
      ready_edges++;
      ready_misses += sel_ready !== !ready_before;
    end
  end

  always @(coarse_sel or fine_sel)
    if (dut.core_rst_n === 1'b1) begin
      word_moves++;
      stray_moves += $realtime != edge_time;
    end

  task reset_plant();
    stuck            = 1'b0;
    stuck_value      = 1'b0;
    edge_skew        = 0.0;
    false_late_count = 0;
  endtask

  task typical(input real frequency_mhz);
    period      = 1.0e6 / frequency_mhz;
    ring        = 493.0;
    cell_offset = 1060.0;
    coarse_step = 110.0;
    fine_step   = 110.0 * 2.45 / 31.0;
  endtask

  task fast(input real frequency_mhz);
    period      = 1.0e6 / frequency_mhz;
    ring        = 350.0;
    cell_offset = 750.0;
    coarse_step = 77.0;
    fine_step   = 77.0 * 2.1 / 31.0;
  endtask

  // Reset, then run until locked or the edge limit. Returns the edges to lock, or -1.
  task cold_start(input int limit);
    rst_n = 1'b0;
    pd_pipe = 1'b0;
    overrun_pipe = 1'b0;
    pd_late = 1'b0;
    overrun = 1'b0;
    #20;
    ready_reset_misses += sel_ready !== 1'b0;
    @(negedge clk_div);
    rst_n = 1'b1;
    edges = 0;
    last_move = -10;
    guard_entry = 0;
    lock_edge = -1;
    fail_seen = 1'b0;
    guard_raised_seen = 1'b0;
    coarse_entry_count = -1;
    while (edges < limit && lock_edge < 0) begin
      tick();
      if (locked)
        lock_edge = edges;
    end
  endtask

  // After lock the loop must sit within a few fine steps of zero error and hold.
  task check_lock(input string where);
    real error;
    bit dropped;
    check(lock_edge > 0, {where, ": no lock"});
    check(!fail_seen, {where, ": cal_fail raised"});
    error = phase_error(count, coarse, fine, invert, bypass);
    check(error > -3.0 * fine_step && error < 3.0 * fine_step,
          $sformatf("%s: phase error %0.1f ps in lock", where, error));
    dropped = 1'b0;
    repeat (60) begin
      tick();
      if (!locked) dropped = 1'b1;
    end
    check(!dropped, {where, ": lock dropped"});
    check(!bypass_mode || count == 0, {where, ": count not 0 in bypass"});
    check(bypass_mode || count >= 1, {where, ": count below 1"});
  endtask

  real phase;
  int  lock_cycles;
  int  seed = 5113;

  // Cold lock and a restart from that lock at eight input phases.
  task lock_and_relock(input string label);
    for (int i = 0; i < 8; i++) begin
      fixed_delay = 1500.0 + i * period / 8.0;
      cold_start(400);
      check_lock($sformatf("%s phase %0d", label, i));
      relock(400);
      check(lock_edge > 0, $sformatf("%s phase %0d: no lock after restart", label, i));
    end
  endtask

  // Restart from the present lock and run until the new search locks.
  task relock(input int limit);
    bit searching;
    restart = 1'b1;
    tick();
    restart = 1'b0;
    searching = 1'b0;
    lock_edge = -1;
    for (int k = 0; k < limit && lock_edge < 0; k++) begin
      tick();
      if (state == S_GUARD)
        searching = 1'b1;
      if (searching && locked)
        lock_edge = edges;
    end
  endtask

  initial begin
    reset_plant();
    typical(200.0);
    fixed_delay = 1500.0;

    // COLD LOCK AT 200 MHZ
    begin_case("cold_lock_200_count_16_phases");
    for (int i = 0; i < 16; i++) begin
      fixed_delay = 1500.0 + i * period / 16.0;
      cold_start(400);
      check_lock($sformatf("phase %0d", i));
      check(fine_per_coarse >= 11 && fine_per_coarse <= 14,
            $sformatf("fine_per_coarse %0d, 12.7 expected", fine_per_coarse));
      check(coarse_per_count >= 3 && coarse_per_count <= 6,
            $sformatf("coarse_per_count %0d, 4.5 expected", coarse_per_count));
    end
    end_case();

    // COLD LOCK AT 50 MHZ
    begin_case("cold_lock_50_count_16_phases");
    typical(50.0);
    for (int i = 0; i < 16; i++) begin
      fixed_delay = 1500.0 + i * period / 16.0;
      cold_start(400);
      check_lock($sformatf("phase %0d", i));
      lock_cycles = 4 * lock_edge;
      if (lock_cycles > worst_lock_50) worst_lock_50 = lock_cycles;
    end
    check(worst_lock_50 <= 512, $sformatf("cold lock took %0d reference cycles", worst_lock_50));
    $display("  worst cold lock at 50 MHz: %0d reference cycles", worst_lock_50);
    end_case();

    // COLD LOCK AT 400 MHZ IN BYPASS
    begin_case("cold_lock_400_bypass_16_phases");
    typical(400.0);
    bypass_mode = 1'b1;
    for (int i = 0; i < 16; i++) begin
      fixed_delay = 1500.0 + i * period / 16.0;
      cold_start(400);
      check_lock($sformatf("phase %0d", i));
      lock_cycles = 4 * lock_edge;
      if (lock_cycles > worst_lock_400) worst_lock_400 = lock_cycles;
    end
    check(worst_lock_400 <= 512, $sformatf("cold lock took %0d reference cycles", worst_lock_400));
    $display("  worst cold lock at 400 MHz: %0d reference cycles", worst_lock_400);
    end_case();

    // TOP OF THE BYPASS RANGE
    // Fast lines at 251 MHz, with the lock high above the guard, so the coarse search
    // can top out and the fine search must finish it.
    begin_case("bypass_251_fast_32_phases");
    fast(251.0);
    for (int i = 0; i < 32; i++) begin
      fixed_delay = 1200.0 + i * period / 32.0;
      cold_start(400);
      check_lock($sformatf("phase %0d", i));
    end
    bypass_mode = 1'b0;
    end_case();

    // INVERT RETRY
    // With a rise and fall skew the guard reads late under both settings when its
    // phase is within the skew below a whole period.
    begin_case("invert_retry_at_guard");
    typical(200.0);
    edge_skew = 50.0;
    fixed_delay = 0.0;
    phase = loop_delay(2, 0, 0, 1'b0, 1'b0);
    fixed_delay = 3.0 * period - 25.0 - phase;
    check(plant_late(2, 0, 0, 1'b0, 1'b0) && plant_late(2, 0, 0, 1'b1, 1'b0),
          "the plant does not read alike at the guard");
    cold_start(400);
    check(guard_raised_seen, "guard not raised after both settings read alike");
    check_lock("retry");
    end_case();

    // CALIBRATION THAT CANNOT SUCCEED
    begin_case("cal_fail_pd_stuck");
    for (int value = 0; value < 2; value++) begin
      stuck = 1'b1;
      stuck_value = value;
      cold_start(200);
      check(lock_edge < 0, "locked with a stuck PD");
      check(fail_seen, $sformatf("no cal_fail with the PD stuck at %0d", value));
      check(state == S_PARK && !run, "not parked after cal_fail");
      check(guard_raised_seen, "cal_fail without the guard retry");
    end
    reset_plant();
    end_case();

    begin_case("cal_fail_short_line_bypass");
    fast(251.0);
    bypass_mode = 1'b1;
    coarse_step = 40.0;
    fine_step = 1.0;
    fixed_delay = 0.0;
    phase = loop_delay(0, 3, 0, 1'b0, 1'b1);
    fixed_delay = 2.0 * period - 1900.0 - phase;
    cold_start(200);
    check(lock_edge < 0, "locked beyond the line range");
    check(fail_seen, "no cal_fail beyond the line range");
    check(state == S_PARK && !run, "not parked after cal_fail");
    bypass_mode = 1'b0;
    end_case();

    // OVERRUN TAKEN AS TOO MUCH DELAY
    begin_case("overrun_ends_count_search");
    typical(50.0);
    // the true lock is 9 ns above the guard, near count 20
    fixed_delay = 0.0;
    phase = loop_delay(2, 0, 0, 1'b0, 1'b0);
    fixed_delay = 2.0 * period - 9000.0 - phase;
    false_late_count = 9;
    cold_start(300);
    check(coarse_entry_count == 8, $sformatf("coarse search started at count %0d, 8 expected",
                                             coarse_entry_count));
    reset_plant();
    end_case();

    // DRIFT TO A COARSE END WITH AUTO RELOCK
    begin_case("drift_to_coarse_end_relocks");
    typical(200.0);
    fixed_delay = 1500.0 + period / 3.0;
    auto_relock = 1'b1;
    cold_start(400);
    check(lock_edge > 0, "no first lock");
    phase = 0.0;
    lock_edge = -1;
    for (int k = 0; k < 600 && lock_edge < 0; k++) begin
      if (state == S_TRACK)
        fixed_delay = fixed_delay - 8.0;     // warming shortens the loop
      tick();
      if (lost_lock)
        phase = 1.0;
      if (phase > 0.5 && state == S_GUARD)
        lock_edge = edges;
    end
    check(phase > 0.5, "lost_lock not raised at the coarse end");
    check(lock_edge > 0, "no new search after the coarse end");
    lock_edge = -1;
    for (int k = 0; k < 300 && lock_edge < 0; k++) begin
      tick();
      if (locked)
        lock_edge = edges;
    end
    check(lock_edge > 0, "no lock after the new search");
    auto_relock = 1'b0;
    end_case();

    // BYPASS WRITE UNDER A LOCK
    // locked must be low at least one edge before count and bypass move, both ways.
    begin_case("bypass_change_drops_locked_first");
    for (int to_bypass = 1; to_bypass >= 0; to_bypass--) begin
      typical(to_bypass ? 200.0 : 400.0);
      bypass_mode = !to_bypass;
      fixed_delay = 1500.0;
      cold_start(400);
      check(lock_edge > 0, "no first lock");
      bypass_mode = to_bypass;
      drop_edge = -1;
      mode_edge = -1;
      for (int k = 0; k < 8; k++) begin
        tick();
        if (drop_edge < 0 && !locked)
          drop_edge = edges;
        if (mode_edge < 0 && bypass == to_bypass) begin
          mode_edge  = edges;
          mode_count = count;
        end
      end
      check(drop_edge > 0 && mode_edge > drop_edge,
            $sformatf("locked fell at edge %0d and bypass moved at edge %0d", drop_edge, mode_edge));
      check(mode_edge < 0 || mode_count == (to_bypass ? 0 : 2),
            $sformatf("guard count %0d in the new mode", mode_count));
    end
    bypass_mode = 1'b0;
    end_case();

    // MULTI-CELL COARSE MOVES
    // Searches from the guard and restarts from locks across the coarse range move coarse
    // by up to 16 cells both ways. tick checks every change of the selects.
    begin_case("coarse_moves_sequenced_in_search");
    moves_up = 0;
    moves_down = 0;
    typical(200.0);
    lock_and_relock("200 MHz");
    typical(400.0);
    bypass_mode = 1'b1;
    lock_and_relock("400 MHz bypass");
    bypass_mode = 1'b0;
    check(moves_up >= 32 && moves_down >= 32,
          $sformatf("only %0d moves up and %0d down of two or more cells", moves_up, moves_down));
    $display("  coarse moves of two or more cells: %0d up, %0d down", moves_up, moves_down);
    end_case();

    // A restart can land on the edge after a large coarse move, while the selects are
    // still on their way.
    begin_case("restart_during_coarse_move");
    typical(200.0);
    for (int i = 0; i < 4; i++) begin
      fixed_delay = 1500.0 + i * period / 4.0;
      cold_start(0);
      moves_down = 0;
      for (int k = 0; k < 400 && moves_down == 0; k++)
        tick();
      check(moves_down > 0, "no coarse move down in the search");
      relock(400);
      check(lock_edge > 0, $sformatf("phase %0d: no lock after the restart", i));
    end
    end_case();

    // Override takes a new coarse code at every edge, so moves follow one another with no wait.
    begin_case("coarse_moves_back_to_back");
    override = 1'b1;
    cold_start(0);
    for (int k = 0; k < 600; k++) begin
      if (k % 7 != 6)
        force_coarse = $random(seed);
      tick();
    end
    override = 1'b0;
    repeat (2) tick();
    check(coarse_sel == thermometer(coarse), "coarse_sel not settled after override");
    force_coarse = 5'd0;
    end_case();

    // READY BIT OVER ALL CASES
    begin_case("sel_ready_toggles_with_select_word");
    check(ready_edges > 10000 && word_moves > 1000,
          $sformatf("only %0d edges and %0d select word moves watched", ready_edges, word_moves));
    check(ready_misses == 0, $sformatf("sel_ready held at %0d of %0d edges", ready_misses, ready_edges));
    check(stray_moves == 0, $sformatf("select word moved between clk_div edges %0d times", stray_moves));
    check(ready_reset_misses == 0, $sformatf("sel_ready high in reset %0d times", ready_reset_misses));
    $display("  %0d edges and %0d select word moves watched", ready_edges, word_moves);
    end_case();

    $display("failed_cases = %0d", failed_cases);
    $display("cases = %0d", cases);
    if (failed_cases != 0)
      $display("tb_search: %0d of %0d cases failed", failed_cases, cases);
    $finish;
  end

endmodule
