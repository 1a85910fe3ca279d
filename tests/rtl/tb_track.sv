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
    .ratio_load(load_track), .ratio_fine_per_coarse, .ratio_coarse_per_count,
    .run, .count, .invert, .bypass, .coarse_sel, .fine_sel, .locked, .state, .coarse, .fine,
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

    $display("failed_cases = %0d", failed_cases);
    $display("cases = %0d", cases);
    if (failed_cases != 0)
      $display("tb_track: %0d of %0d cases failed", failed_cases, cases);
    $finish;
  end

endmodule
