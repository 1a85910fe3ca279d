// Self-checking testbench of the narix_seq tracking loop around a behavioural plant.
`timescale 1ns/1ps

module tb_track;

  // DUT
  logic        clk_div = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd_late = 1'b0;
  logic        overrun = 1'b0;
  logic        bypass_mode = 1'b0;
  logic        auto_relock = 1'b0;
  logic        load_track = 1'b0;
  logic        ratio_write = 1'b0;
  logic [5:0]  force_count = 6'd2;
  logic [4:0]  force_coarse = 5'd0;
  logic [4:0]  force_fine = 5'd0;
  logic        force_invert = 1'b0;
  logic [5:0]  ratio_fine_per_coarse = 6'd19;
  logic [5:0]  ratio_coarse_per_count = 6'd5;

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
    .bypass_mode, .auto_relock, .override(1'b0), .restart(1'b0), .load_track,
    .force_count, .force_coarse, .force_fine, .force_invert,
    .ratio_load(load_track || ratio_write), .ratio_fine_per_coarse, .ratio_coarse_per_count,
    .run, .count, .invert, .bypass, .coarse_sel, .fine_sel, .sel_ready, .locked, .state, .coarse, .fine,
    .fine_per_coarse, .coarse_per_count, .lost_lock, .cal_fail, .overrun_seen
  );

  localparam logic [3:0] S_GUARD = 4'd1;
  localparam logic [3:0] S_TRACK = 4'd5;

  always #5 clk_div = !clk_div;

  // PLANT
  // The loop delay error is the total code minus the target. pd_late is its sign,
  // with a seeded uniform dither of +-dither LSB added before the compare.
  int target;
  int dither;
  bit stuck_late;
  int seed = 20240611;

  function int total_code();
    return count * 32 * fine_per_coarse + coarse * fine_per_coarse + fine;
  endfunction

  function bit plant_late();
    int noise;
    int draw;
    draw = $random(seed);
    if (draw < 0)
      draw = -draw;
    noise = dither > 0 ? draw % (2 * dither + 1) - dither : 0;
    if (stuck_late)
      return 1'b1;
    return total_code() + noise < target;
  endfunction

  // $countones of a 31-bit XOR returns a random extra count in this Icarus build,
  // so the toggled lines are counted bit by bit.
  function int lines_toggled(input logic [31:0] present, input logic [31:0] past);
    lines_toggled = 0;
    for (int i = 0; i < 32; i++)
      if (present[i] !== past[i])
        lines_toggled++;
  endfunction

  // BOOKKEEPING
  int cases = 0;
  int failed_cases = 0;
  int case_errors;
  string case_name;

  int total;
  int toggled;
  int magnitude;
  int previous_total;
  int delta;
  int updates;
  logic [30:0] previous_fine_sel;
  logic [31:0] previous_coarse_sel;
  logic [5:0]  previous_count;
  logic [4:0]  previous_coarse;
  logic        previous_late;
  bit          lost_seen;

  task check(input bit condition, input string what);
    if (!condition) begin
      case_errors++;
      if (case_errors <= 5)
        $display("  FAIL %s: %s (update %0d, count %0d coarse %0d fine %0d, total %0d, target %0d)",
                 case_name, what, updates, count, coarse, fine, total, target);
    end
  endtask

  task begin_case(input string name);
    case_name = name;
    case_errors = 0;
  endtask

  task end_case();
    cases++;
    if (case_errors != 0)
      failed_cases++;
    $display("case %-28s %s", case_name, case_errors == 0 ? "pass" : "FAIL");
  endtask

  // One clk_div update. The plant answers 1 ns after the edge, so pd_late is
  // stable well before the next edge.
  task tick();
    previous_total      = total;
    previous_fine_sel   = fine_sel;
    previous_coarse_sel = coarse_sel;
    previous_count      = count;
    previous_coarse     = coarse;
    previous_late       = pd_late;
    @(posedge clk_div);
    #1;
    updates++;
    if (lost_lock)
      lost_seen = 1'b1;
    total = total_code();
    delta = total - previous_total;

    check(fine_sel == ((32'd1 << fine) - 1), "fine_sel is not the thermometer of fine");
    // A load of several coarse cells shows the opened word first and settles one update later.
    if (int'(coarse) - int'(previous_coarse) <= 1 && int'(previous_coarse) - int'(coarse) <= 1)
      check(coarse_sel == ((32'd1 << coarse) - 1), "coarse_sel is not the thermometer of coarse");
    else
      check(coarse_sel == (((32'd1 << (coarse > previous_coarse ? coarse : previous_coarse)) - 1)
                           & ~(32'd1 << (coarse > previous_coarse ? previous_coarse : coarse))),
            "a load of several coarse cells did not open the cells between first");
    check(bypass_mode || count != 0, "count 0 with the count active");
    check(!bypass_mode || count == 0, "count not 0 in bypass");
    check(run, "run low");
    check(count == previous_count || load_track || state != S_TRACK, "count moved while tracking");
    toggled   = lines_toggled(fine_sel, previous_fine_sel);
    magnitude = delta < 0 ? -delta : delta;
    if (coarse == previous_coarse && count == previous_count)
      check(toggled == magnitude, "fine lines toggled differ from the step");

    pd_late = plant_late();
  endtask

  task ticks(input int n);
    repeat (n) tick();
  endtask

  // Force codes and hold load_track for two updates.
  task load(input int new_count, input int new_coarse, input int new_fine);
    force_count  = new_count;
    force_coarse = new_coarse;
    force_fine   = new_fine;
    load_track   = 1'b1;
    ticks(2);
    load_track   = 1'b0;
    lost_seen    = 1'b0;
    total        = total_code();
    pd_late      = plant_late();
  endtask

  // CLOCK GATE COVER
  // A register behind a closed gate keeps its value, so at every edge each gated register
  // whose next value differs from its present one must see its gate open.
  localparam int FINE_GROUPS = 4;

  function logic [30:0] fine_group_mask(input int group);
    for (int i = 0; i < 31; i++)
      fine_group_mask[i] = i / 8 == group;
  endfunction

  always @(negedge clk_div)
    if (dut.core_rst_n) begin
      if (!dut.settings_enable)
        check({dut.now_chosen.count, dut.now_chosen.invert, dut.now_chosen.bypass, dut.now_chosen.failed,
               dut.now_chosen.clock_returned, dut.now_chosen.fine_per_coarse, dut.now_chosen.coarse_per_count}
              === {dut.now.count, dut.now.invert, dut.now.bypass, dut.now.failed,
                   dut.now.clock_returned, dut.now.fine_per_coarse, dut.now.coarse_per_count},
              "settings gate closed at a change");
      if (!dut.state_enable)
        check({dut.now_chosen.state, dut.now_chosen.wait_count, dut.now_chosen.codes_valid, dut.now_chosen.lost_lock,
               dut.now_chosen.coarse, dut.now_chosen.select_turn, dut.now_chosen.select_high,
               dut.now_chosen.select_settled}
              === {dut.now.state, dut.now.wait_count, dut.now.codes_valid, dut.now.lost_lock,
                   dut.now.coarse, dut.now.select_turn, dut.now.select_high, dut.now.select_settled},
              "state gate closed at a change");
      if (!dut.coarse_select_enable)
        check(dut.now_chosen.coarse_sel === dut.now.coarse_sel, "coarse select gate closed at a change");
      for (int group = 0; group < FINE_GROUPS; group++)
        if (!dut.fine_select_enable[group])
          check(((dut.now_chosen.fine_sel ^ dut.now.fine_sel) & fine_group_mask(group)) === '0,
                $sformatf("fine select gate %0d closed at a change", group));
      if (!dut.search_enable)
        check(dut.search_chosen === dut.search, "search gate closed at a change");
    end

  // GATED CLOCK EDGES
  int settings_edges, state_edges, coarse_select_edges, search_edges;
  int fine_select_edges [FINE_GROUPS];
  int closed_fine_edges;

  always @(posedge dut.settings_clk) settings_edges++;
  always @(posedge dut.state_clk) state_edges++;
  always @(posedge dut.coarse_select_clk) coarse_select_edges++;
  always @(posedge dut.search_clk) search_edges++;
  always @(posedge dut.fine_select[0].clock) fine_select_edges[0]++;
  always @(posedge dut.fine_select[1].clock) fine_select_edges[1]++;
  always @(posedge dut.fine_select[2].clock) fine_select_edges[2]++;
  always @(posedge dut.fine_select[3].clock) fine_select_edges[3]++;

  always @(posedge clk_div)
    for (int group = 0; group < FINE_GROUPS; group++)
      if (!dut.fine_select_enable[group])
        closed_fine_edges++;

  task clear_edges();
    settings_edges      = 0;
    state_edges         = 0;
    coarse_select_edges = 0;
    search_edges        = 0;
    closed_fine_edges   = 0;
    for (int group = 0; group < FINE_GROUPS; group++)
      fine_select_edges[group] = 0;
  endtask

  // Flops of narix_seq on each gated clock and on clk_div itself, counted in the RTL.
  localparam int SETTINGS_FLOPS = 22, STATE_FLOPS = 24, COARSE_SELECT_FLOPS = 32, SEARCH_FLOPS = 37;
  int fine_group_flops [FINE_GROUPS] = '{8, 8, 8, 7};
  localparam int UNGATED_FLOPS = 69;

  task report_edges(input string label, input int edges);
    int flop_edges;
    flop_edges = UNGATED_FLOPS * edges + SETTINGS_FLOPS * settings_edges + STATE_FLOPS * state_edges
               + COARSE_SELECT_FLOPS * coarse_select_edges + SEARCH_FLOPS * search_edges;
    for (int group = 0; group < FINE_GROUPS; group++)
      flop_edges += fine_group_flops[group] * fine_select_edges[group];
    $display("  %s, %0d edges: settings %0d, state %0d, coarse_sel %0d, fine_sel %0d %0d %0d %0d, search %0d",
             label, edges, settings_edges, state_edges, coarse_select_edges, fine_select_edges[0],
             fine_select_edges[1], fine_select_edges[2], fine_select_edges[3], search_edges);
    $display("  %s: narix_seq flops clocked per edge %0.2f of %0d", label, real'(flop_edges) / edges,
             UNGATED_FLOPS + SETTINGS_FLOPS + STATE_FLOPS + COARSE_SELECT_FLOPS + SEARCH_FLOPS + 31);
  endtask

  int max_total;
  int expected;
  int carries;
  int converged_at;
  int locked_at;
  bit ever_locked;
  bit dropped;
  int step_expected [0:16] = '{1, 1, 1, 1, 2, 2, 2, 2, 4, 4, 4, 4, 8, 8, 8, 8, 8};

  initial begin
    target     = 0;
    dither     = 0;
    stuck_late = 1'b0;
    total      = 0;
    updates    = 0;

    // RESET
    repeat (3) @(posedge clk_div);
    #1 rst_n = 1'b1;
    repeat (3) @(posedge clk_div);
    #1;
    total = total_code();

    // CONVERGENCE FROM BELOW
    begin_case("converge_from_below");
    dither = 1;
    load(4, 10, 12);
    target = total + 16;
    pd_late = plant_late();
    converged_at = -1;
    locked_at = -1;
    for (int k = 1; k <= 20; k++) begin
      tick();
      if (converged_at < 0 && total >= target - 2 && total <= target + 2)
        converged_at = k;
      if (locked_at < 0 && locked)
        locked_at = k;
    end
    check(converged_at > 0, "not within 2 LSB after 20 updates");
    check(total >= target - 2 && total <= target + 2, "error above 2 LSB at update 20");
    check(locked_at > 0, "locked not asserted within 20 updates");
    $display("  converged at update %0d, locked at update %0d", converged_at, locked_at);
    dropped = 1'b0;
    for (int k = 0; k < 200; k++) begin
      tick();
      if (!locked) dropped = 1'b1;
      check(total >= target - 4 && total <= target + 4, "error above 4 LSB in lock");
    end
    check(!dropped, "locked dropped while the target held");
    check(!lost_seen, "lost_lock raised while the target held");
    end_case();

    // CONVERGENCE FROM ABOVE
    begin_case("converge_from_above");
    load(4, 10, 12);
    target = total - 16;
    pd_late = plant_late();
    converged_at = -1;
    locked_at = -1;
    for (int k = 1; k <= 20; k++) begin
      tick();
      if (converged_at < 0 && total >= target - 2 && total <= target + 2)
        converged_at = k;
      if (locked_at < 0 && locked)
        locked_at = k;
    end
    check(converged_at > 0, "not within 2 LSB after 20 updates");
    check(total >= target - 2 && total <= target + 2, "error above 2 LSB at update 20");
    check(locked_at > 0, "locked not asserted within 20 updates");
    $display("  converged at update %0d, locked at update %0d", converged_at, locked_at);
    dropped = 1'b0;
    for (int k = 0; k < 200; k++) begin
      tick();
      if (!locked) dropped = 1'b1;
    end
    check(!dropped, "locked dropped while the target held");
    end_case();

    // STEP DOUBLING
    begin_case("step_doubling");
    dither = 0;
    load(10, 5, 3);
    target = total + 1000;
    pd_late = plant_late();
    for (int k = 0; k <= 16; k++) begin
      tick();
      check(delta == step_expected[k], $sformatf("step %0d where %0d was expected", delta, step_expected[k]));
    end
    target = total - 1000;
    pd_late = plant_late();
    tick();
    check(delta == -1, "a sign change did not set the step back to 1");
    for (int k = 1; k <= 16; k++) begin
      tick();
      check(delta == -step_expected[k], $sformatf("step %0d where %0d was expected", delta, -step_expected[k]));
    end
    end_case();

    // FINE TO COARSE CARRY UP
    begin_case("fine_coarse_carry_up");
    load(4, 10, 26);
    target = total + 60;
    pd_late = plant_late();
    carries = 0;
    for (int k = 0; k < 16; k++) begin
      tick();
      check(delta == step_expected[k], $sformatf("delay moved %0d where %0d was expected", delta, step_expected[k]));
      if (coarse != previous_coarse) begin
        carries++;
        check(coarse == previous_coarse + 1, "coarse did not move one step");
        check(lines_toggled(coarse_sel, previous_coarse_sel) == 1, "a carry toggled more than one coarse line");
      end
    end
    check(carries >= 2, "fewer than two fine to coarse carries");
    check(total == target, "delay did not land on the target");
    end_case();

    // FINE TO COARSE CARRY DOWN
    begin_case("fine_coarse_carry_down");
    load(4, 10, 4);
    target = total - 60;
    pd_late = plant_late();
    carries = 0;
    for (int k = 0; k < 16; k++) begin
      tick();
      check(delta == -step_expected[k], $sformatf("delay moved %0d where %0d was expected", delta, -step_expected[k]));
      if (coarse != previous_coarse) begin
        carries++;
        check(coarse == previous_coarse - 1, "coarse did not move one step");
      end
    end
    check(carries >= 2, "fewer than two fine to coarse carries");
    check(total == target, "delay did not land on the target");
    end_case();

    // ONE LSB CARRY RELOAD
    begin_case("one_lsb_carry_reload");
    load(4, 10, 31);
    target = total + 1;
    pd_late = plant_late();
    tick();
    check(delta == 1 && coarse == 11 && fine == 31 + 1 - 19, "up carry did not reload fine by the ratio minus 1");
    load(4, 10, 0);
    target = total - 1;
    pd_late = plant_late();
    tick();
    check(delta == -1 && coarse == 9 && fine == 19 - 1, "down carry did not reload fine by the ratio minus 1");
    end_case();

    // COARSE END WITHOUT COUNT CARRY
    begin_case("coarse_end_no_count_carry");
    dither = 0;
    load(3, 30, 28);
    target = total + 200;
    pd_late = plant_late();
    ever_locked = 1'b0;
    for (int k = 0; k < 60; k++) begin
      tick();
      if (locked) ever_locked = 1'b1;
    end
    check(count == 3 && coarse == 31 && fine == 31, "codes not held at the coarse top with count 3");
    check(lost_seen, "lost_lock not raised when blocked at the top");
    check(!ever_locked, "locked asserted while blocked at the top");
    check(state == S_TRACK, "left tracking without auto_relock");
    load(3, 1, 3);
    target = total - 200;
    pd_late = plant_late();
    for (int k = 0; k < 60; k++) begin
      tick();
      if (locked) ever_locked = 1'b1;
    end
    check(count == 3 && coarse == 0 && fine == 0, "codes not held at the coarse floor with count 3");
    check(lost_seen, "lost_lock not raised when blocked at the floor");
    check(!ever_locked, "locked asserted while blocked at the floor");
    end_case();

    // LOSS OF LOCK
    begin_case("lost_lock_runaway");
    dither = 1;
    load(6, 10, 10);
    target = total + 5;
    pd_late = plant_late();
    ticks(40);
    check(locked, "not locked before the runaway");
    check(!lost_lock, "lost_lock set before the runaway");
    target = total + 2000;
    pd_late = plant_late();
    locked_at = -1;
    for (int k = 1; k <= 40; k++) begin
      tick();
      if (locked_at < 0 && !locked)
        locked_at = k;
    end
    check(locked_at >= 30 && locked_at <= 32, $sformatf("locked dropped after %0d updates in one direction", locked_at));
    check(lost_seen, "lost_lock not raised");
    check(state == S_TRACK, "left tracking without auto_relock");
    end_case();

    // BYPASS ENDS
    begin_case("bypass_ends");
    bypass_mode = 1'b1;
    dither = 2;
    load(5, 2, 5);
    check(count == 0, "count not cleared by bypass");
    target = -10;
    pd_late = plant_late();
    ever_locked = 1'b0;
    for (int k = 0; k < 100; k++) begin
      tick();
      if (locked) ever_locked = 1'b1;
    end
    check(coarse == 0 && fine == 0, "codes not at the bottom end in bypass");
    load(0, 29, 20);
    target = 31 * 19 + 31 + 10;
    pd_late = plant_late();
    for (int k = 0; k < 100; k++) begin
      tick();
      if (locked) ever_locked = 1'b1;
    end
    check(count == 0 && coarse == 31 && fine == 31, "codes not at the top end in bypass");
    check(!ever_locked, "locked asserted while blocked in bypass");
    bypass_mode = 1'b0;
    end_case();

    // STUCK PD
    begin_case("pd_stuck_late");
    dither = 1;
    load(40, 10, 10);
    target = total;
    stuck_late = 1'b1;
    pd_late = plant_late();
    ever_locked = 1'b0;
    for (int k = 0; k < 400; k++) begin
      tick();
      if (locked) ever_locked = 1'b1;
    end
    check(!ever_locked, "locked asserted with pd_late stuck at 1");
    check(count == 40 && coarse == 31 && fine == 31, "codes not at the top end with count 40");
    stuck_late = 1'b0;
    end_case();

    // OVERRUN
    begin_case("overrun_removes_delay");
    dither = 0;
    load(6, 10, 10);
    target = total + 500;
    pd_late = plant_late();
    ticks(4);
    overrun = 1'b1;
    ticks(2);
    for (int k = 0; k < 10; k++) begin
      tick();
      check(delta < 0, "delay not removed during overrun");
    end
    overrun = 1'b0;
    end_case();

    // LOAD WHILE LOCKED
    begin_case("load_while_locked");
    dither = 1;
    load(6, 10, 10);
    target = total;
    pd_late = plant_late();
    ticks(30);
    check(locked, "not locked before the load");
    force_invert = 1'b1;
    load(7, 3, 9);
    check(!locked, "locked held across a load");
    check(count == 7 && coarse == 3 && fine == 9 && invert, "force codes not loaded");
    force_invert = 1'b0;
    end_case();

    // BLOCK WITH AUTO RELOCK
    begin_case("block_starts_search");
    dither = 1;
    load(6, 10, 10);
    target = total;
    pd_late = plant_late();
    ticks(30);
    check(locked, "not locked before the drift");
    auto_relock = 1'b1;
    target = total + 2000;
    pd_late = plant_late();
    locked_at = -1;
    for (int k = 1; k <= 120 && locked_at < 0; k++) begin
      tick();
      if (state == S_GUARD)
        locked_at = k;
    end
    check(locked_at > 0, "no new search after the block");
    check(lost_seen, "lost_lock not raised");
    check(!locked, "locked held into the search");
    auto_relock = 1'b0;
    end_case();

    // GATES OVER BOTH CARRIES
    // Step doubling up through two coarse carries and back down through two more, with the
    // gate cover above checking every edge.
    begin_case("gates_over_carries");
    dither = 0;
    load(4, 10, 20);
    clear_edges();
    target = total + 80;
    pd_late = plant_late();
    carries = 0;
    for (int k = 0; k < 40; k++) begin
      tick();
      if (coarse != previous_coarse)
        carries++;
    end
    check(carries >= 2, "fewer than two carries up");
    check(total >= target - 2 && total <= target + 2, "error above 2 LSB after the climb");
    target = total - 160;
    pd_late = plant_late();
    carries = 0;
    for (int k = 0; k < 60; k++) begin
      tick();
      if (coarse != previous_coarse)
        carries++;
    end
    check(carries >= 2, "fewer than two carries down");
    check(total >= target - 2 && total <= target + 2, "error above 2 LSB after the descent");
    // A ratio write under tracking changes the total code, so these edges skip the step checks.
    ratio_fine_per_coarse = 6'd18;
    ratio_write = 1'b1;
    @(posedge clk_div);
    #1 ratio_write = 1'b0;
    check(fine_per_coarse == 18 && state == S_TRACK, "ratio written while tracking not taken");
    ratio_fine_per_coarse = 6'd19;
    ratio_write = 1'b1;
    @(posedge clk_div);
    #1 ratio_write = 1'b0;
    check(fine_per_coarse == 19, "ratio written while tracking not taken");
    total = total_code();
    pd_late = plant_late();
    check(closed_fine_edges > 0, "no fine select gate ever closed");
    check(coarse_select_edges < 100, "coarse select gate never closed");
    end_case();

    // GATED CLOCK ACTIVITY
    // 2,000 updates held on one target, then 2,000 with the target drifting 1 LSB every 20 updates.
    begin_case("gate_activity");
    dither = 1;
    load(4, 10, 12);
    target = total;
    pd_late = plant_late();
    ticks(40);
    check(locked, "not locked before the count");
    clear_edges();
    ticks(2000);
    report_edges("held", 2000);
    check(locked, "lock lost on a held target");
    clear_edges();
    for (int k = 0; k < 2000; k++) begin
      if (k % 20 == 0)
        target++;
      tick();
    end
    report_edges("drift", 2000);
    check(total >= target - 4 && total <= target + 4, "drift not followed within 4 LSB");
    end_case();

    $display("failed_cases = %0d", failed_cases);
    $display("cases = %0d", cases);
    if (failed_cases != 0)
      $display("tb_track: %0d of %0d cases failed", failed_cases, cases);
    $finish;
  end

endmodule
