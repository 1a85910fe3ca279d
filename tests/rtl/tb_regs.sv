// Self-checking testbench of narix_ctrl through its APB port, with clk_div stopping as the core does.
`timescale 1ns/1ps

module tb_regs;

  // DUT
  logic        clk_div = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd_late = 1'b0;
  logic        overrun = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [31:0] pwdata = '0;

  logic        run;
  logic [5:0]  count;
  logic        invert;
  logic        bypass;
  logic [31:0] coarse_sel;
  logic [30:0] fine_sel;
  logic        sel_ready;
  logic        locked;
  logic [31:0] prdata;
  logic        pready;

  narix_ctrl dut (.*);

  localparam logic [4:0] CTRL = 5'h00, STATUS = 5'h04, CODES = 5'h08, FORCE = 5'h0C, TRACK = 5'h10;
  localparam int S_GUARD = 1, S_TRACK = 5, S_PARK = 6, S_BLANK = 7, S_OVERRIDE = 8;

  // CLOCKS
  // clk_div is the reference over 4 at 200 MHz and stops while run is low or the input
  // clock is absent, like the core's divider. The cases run once for each pclk of
  // pclk_halves: 33.3 MHz, 25 MHz (clk_div/2 exactly), 24.94 MHz, and the ends of the
  // range, 200 and 10 MHz.
  bit input_clock = 1'b1;

  always begin
    #10;
    if (run && input_clock)
      clk_div = !clk_div;
    else
      clk_div = 1'b0;
  end

  localparam int MONITOR_LIMIT = 128;          // echo limit of the clock monitor in pclk cycles

  real pclk_halves [0:4] = '{15.0, 20.0, 1000.0 / 24.94 / 2.0, 2.5, 50.0};
  real pclk_half = 15.0;

  always #(pclk_half) pclk = !pclk;

  // PLANT
  // A phase-domain loop at 200 MHz with typical steps, answered with two edges of latency.
  real period = 5000.0, fixed_delay = 1900.0;
  bit  stuck = 1'b0, stuck_value = 1'b0;
  logic pd_pipe = 1'b0;

  function bit plant_late();
    real d, p;
    if (stuck)
      return stuck_value;
    d = fixed_delay + coarse_code() * 110.0 + fine_code() * 8.7;
    if (invert)
      d = d + period / 2.0;
    if (!bypass)
      d = d + 1060.0 + count * 493.0;
    p = d - period * $floor(d / period);
    return p >= period / 2.0;
  endfunction

  // The edge turns in the lowest cell with its select low, also while a coarse move is
  // half way out.
  function int coarse_code();
    for (int i = 0; i < 32; i++)
      if (!coarse_sel[i])
        return i;
    return 32;
  endfunction

  function int fine_code();
    fine_code = 0;
    for (int i = 0; i < 31; i++)
      fine_code += fine_sel[i];
  endfunction

  always @(posedge clk_div) begin
    #1;
    pd_late = pd_pipe;
    pd_pipe = plant_late();
  end

  // APB
  int wait_cycles;
  int seed = 9001;

  task apb_write(input logic [4:0] address, input logic [31:0] value);
    @(posedge pclk);
    #($urandom(seed) % 13 + 1);
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = value;
    @(posedge pclk);
    #1 penable = 1'b1;
    wait_cycles = 0;
    @(negedge pclk);
    while (!pready) begin
      wait_cycles++;
      @(negedge pclk);
    end
    @(posedge pclk);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  int read_wait_cycles;
  localparam int READ_WAIT = 1;          // prdata comes from a flop

  task apb_read(input logic [4:0] address, output logic [31:0] value);
    @(posedge pclk);
    #($urandom(seed) % 13 + 1);
    psel   = 1'b1;
    pwrite = 1'b0;
    paddr  = address;
    @(posedge pclk);
    #1 penable = 1'b1;
    read_wait_cycles = 0;
    @(negedge pclk);
    while (!pready) begin
      read_wait_cycles++;
      @(negedge pclk);
    end
    value = prdata;
    @(posedge pclk);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // BOOKKEEPING
  int cases = 0;
  int failed_cases = 0;
  int case_errors;
  string case_name;

  task check(input bit condition, input string what);
    if (!condition) begin
      case_errors++;
      if (case_errors <= 5)
        $display("  FAIL %s: %s (time %0t)", case_name, what, $time);
    end
  endtask

  string suite;

  task begin_case(input string name);
    case_name   = {suite, name};
    case_errors = 0;
  endtask

  task end_case();
    cases++;
    if (case_errors != 0)
      failed_cases++;
    $display("case %-40s %s", case_name, case_errors == 0 ? "pass" : "FAIL");
  endtask

  logic [31:0] value;

  function int state_of(input logic [31:0] status);
    return status[3:0];
  endfunction

  task wait_locked(input int limit_us, output bit reached);
    reached = 1'b0;
    for (int i = 0; i < limit_us * 10 && !reached; i++) begin
      #100;
      reached = locked;
    end
  endtask

  bit   reached;
  bit   guard_seen = 1'b0;

  always @(posedge clk_div)
    if (dut.seq.state == S_GUARD)
      guard_seen = 1'b1;
  logic [5:0] held_count;
  logic [4:0] held_coarse, held_fine;
  logic       held_invert;
  int   writes_waited;
  logic [35:0] held_snapshot;
  logic [11:0] delivered_ratios;

  // the search learns its own ratios soon after, so the delivery is caught as it happens
  always @(posedge clk_div)
    if (dut.track_valid)
      delivered_ratios = dut.track_ratios;

  // The snapshot register may change only while pclk waits for it with clock_alive high.
  int   snapshot_races = 0;

  always @(dut.snapshot)
    if (rst_n && !(dut.snapshot_busy && dut.clock_alive))
      snapshot_races++;
  time  stop_time;

  logic [5:0]  learned_fine_per_coarse, learned_coarse_per_count;
  int          alive_drops, locked_drops, register_edges;
  bit          watch_quiet = 1'b0;

  always @(posedge dut.register_clock)
    if (watch_quiet)
      register_edges++;

  always @(negedge dut.clock_alive)
    if (watch_quiet)
      alive_drops++;

  always @(negedge locked)
    if (watch_quiet)
      locked_drops++;

  task run_suite();
    // both resets with the plant at its start
    stuck       = 1'b0;
    fixed_delay = 1900.0;
    input_clock = 1'b1;
    overrun     = 1'b0;
    #2;
    rst_n   = 1'b0;
    presetn = 1'b0;
    #45;
    rst_n   = 1'b1;
    presetn = 1'b1;

    // RESET VALUES
    begin_case("reset_values");
    // TRACK first: the search learns new ratios about a microsecond after reset, inside three
    // reads at 10 MHz.
    apb_read(TRACK, value);  check(value == 32'h0000_070d, $sformatf("TRACK reads %h", value));
    apb_read(CTRL, value);   check(value == 32'h0, $sformatf("CTRL reads %h", value));
    apb_read(FORCE, value);  check(value == 32'h2, $sformatf("FORCE reads %h", value));
    apb_read(5'h14, value);  check(value == 32'h0, "unmapped address reads non-zero");
    #500;
    apb_read(STATUS, value);
    check(value[9], "clock_alive low with clk_div running");
    check(run, "run low after reset");
    end_case();

    // COLD LOCK
    begin_case("cold_lock_and_codes_readback");
    wait_locked(10, reached);
    check(reached, "no lock within 10 us");
    apb_read(STATUS, value);
    check(state_of(value) == S_TRACK && value[4], $sformatf("STATUS reads %h in lock", value));
    #300;
    apb_read(CODES, value);
    check(read_wait_cycles > 0, "CODES read in lock did not wait for its snapshot");
    check(value[5:0] == count && value[24] == invert,
          $sformatf("CODES %h against count %0d invert %0d", value, count, invert));
    check(value[12:8] >= coarse_code() - 1 && value[12:8] <= coarse_code() + 1,
          $sformatf("CODES coarse %0d against %0d", value[12:8], coarse_code()));
    apb_read(TRACK, value);
    check(value[5:0] >= 11 && value[5:0] <= 14, $sformatf("learned fine_per_coarse %0d", value[5:0]));
    check(value[31:14] == 0 && value[7:6] == 0, "TRACK reserved bits set");
    end_case();

    // CTRL FIELDS
    begin_case("ctrl_fields_and_command_bits");
    apb_write(CTRL, 32'hffff_ffc4);
    check(wait_cycles == 0, "CTRL write waited");
    apb_read(CTRL, value);
    check(value == 32'h4, $sformatf("CTRL reads %h after writing reserved bits", value));
    apb_write(CTRL, 32'h0);
    end_case();

    // OVERRIDE AND FORCE WRITES
    begin_case("override_force_random_phases");
    apb_write(CTRL, 32'h8);
    writes_waited = 0;
    for (int i = 0; i < 12; i++) begin
      value = {7'd0, 1'(i), 3'd0, 5'($urandom(seed)), 3'd0, 5'($urandom(seed)), 2'd0, 6'($urandom(seed) % 60 + 1)};
      apb_write(FORCE, value);
      if (wait_cycles > 0) writes_waited++;
      // the codes must reach the outputs as one word, never a mix
      repeat (3) @(posedge clk_div);
      #2;
      check(count == value[5:0] && coarse_code() == value[12:8] && fine_code() == value[20:16]
            && invert == value[24],
            $sformatf("outputs %0d/%0d/%0d/%0d after FORCE %h", count, coarse_code(), fine_code(), invert, value));
      apb_read(FORCE, pwdata);
      check(pwdata == value, "FORCE readback differs");
    end
    check(writes_waited == 12, $sformatf("%0d of 12 FORCE writes waited for the acknowledge", writes_waited));
    apb_read(STATUS, value);
    check(state_of(value) == S_OVERRIDE && !value[4], $sformatf("STATUS %h under override", value));
    end_case();

    // LOAD TRACK
    begin_case("load_track_from_force");
    apb_write(FORCE, {7'd0, 1'b0, 3'd0, 5'd12, 3'd0, 5'd6, 2'd0, 6'd3});
    apb_write(CTRL, 32'h0);
    apb_write(FORCE, {7'd0, 1'b1, 3'd0, 5'd20, 3'd0, 5'd9, 2'd0, 6'd2});
    apb_write(CTRL, 32'h10);
    #200;
    check(count == 2, "count not loaded from FORCE");
    apb_read(CTRL, value);
    check(value[5:4] == 2'b00, "command bits read back");
    apb_read(STATUS, value);
    check(state_of(value) == S_TRACK, $sformatf("state %0d after load_track", state_of(value)));
    end_case();

    // TRACK WRITE
    begin_case("track_write_and_readback");
    apb_write(TRACK, 32'h0000_0911);
    check(wait_cycles > 0, "TRACK write did not wait");
    apb_read(TRACK, value);
    check(value == 32'h0000_0911, $sformatf("TRACK reads %h right after the write", value));
    #2000;
    apb_read(TRACK, value);
    check(value == 32'h0000_0911, $sformatf("TRACK reads %h after snapshots", value));
    check(dut.seq.fine_per_coarse == 6'h11, "ratio not taken on clk_div");
    end_case();

    // RESTART
    begin_case("restart_searches_again");
    guard_seen = 1'b0;
    apb_write(CTRL, 32'h20);
    #2000;
    check(guard_seen, "no search after restart");
    wait_locked(10, reached);
    check(reached, "no lock after restart");
    end_case();

    // PRESETN ALONE
    // One TRACK write was made, so the TRACK toggle is odd when presetn falls.
    begin_case("presetn_alone_keeps_learned_ratios");
    wait_locked(10, reached);
    learned_fine_per_coarse  = dut.seq.fine_per_coarse;
    learned_coarse_per_count = dut.seq.coarse_per_count;
    check(dut.track_channel.request == 1'b1, "TRACK toggle not odd before the reset");
    check(learned_fine_per_coarse != 6'h11, "ratios not learned again after the restart");
    @(posedge pclk);
    #3 presetn = 1'b0;
    #40 presetn = 1'b1;
    #3000;
    check(dut.seq.fine_per_coarse == learned_fine_per_coarse
          && dut.seq.coarse_per_count == learned_coarse_per_count,
          $sformatf("ratios %0d and %0d after presetn alone, %0d and %0d learned", dut.seq.fine_per_coarse,
                    dut.seq.coarse_per_count, learned_fine_per_coarse, learned_coarse_per_count));
    apb_read(TRACK, value);
    check(value == {18'd0, learned_coarse_per_count, 2'd0, learned_fine_per_coarse},
          $sformatf("TRACK reads %h after presetn alone", value));
    apb_read(FORCE, value);
    check(value == 32'h2, $sformatf("FORCE reads %h after presetn alone", value));
    check(locked, "lock lost over a reset of presetn alone");
    end_case();

    // QUIET MONITOR
    begin_case("monitor_quiet_while_locked");
    wait_locked(10, reached);
    alive_drops    = 0;
    locked_drops   = 0;
    register_edges = 0;
    watch_quiet    = 1'b1;
    #40000;
    watch_quiet  = 1'b0;
    apb_read(STATUS, value);
    check(alive_drops == 0 && locked_drops == 0,
          $sformatf("%0d drops of clock_alive and %0d of locked in 40 us of lock", alive_drops, locked_drops));
    check(register_edges == 0, $sformatf("register clock ran %0d edges in 40 us without a transfer", register_edges));
    check(value[9] && value[4] && !value[5], $sformatf("STATUS %h after 40 us of lock", value));
    end_case();

    // STANDBY
    begin_case("standby_park_and_wake");
    wait_locked(10, reached);
    apb_write(CTRL, 32'h1);
    #500;
    check(!run && !locked, "run or locked high in standby");
    apb_read(STATUS, value);
    check(value[8] && state_of(value) == S_PARK, $sformatf("STATUS %h in standby", value));
    held_count  = count;
    held_coarse = coarse_code();
    held_fine   = fine_code();
    held_invert = invert;
    apb_read(CODES, value);
    check(read_wait_cycles == READ_WAIT, $sformatf("CODES read waited %0d cycles in standby", read_wait_cycles));
    check(value[5:0] == held_count && value[12:8] == held_coarse && value[20:16] == held_fine
          && value[24] == held_invert, $sformatf("CODES %h in standby, not the held codes", value));
    // FORCE write with the clock stopped must not hang the bus
    apb_write(FORCE, 32'h2);
    check(wait_cycles <= 2, $sformatf("FORCE write waited %0d cycles in standby", wait_cycles));
    #3000;
    check(count == held_count && coarse_code() == held_coarse && fine_code() == held_fine
          && invert == held_invert, "codes lost in standby");
    fixed_delay = fixed_delay + 60.0;        // drift while asleep
    apb_write(CTRL, 32'h0);
    #1;
    check(run, "run not raised at once by clearing standby");
    wait_locked(5, reached);
    check(reached, "no lock after wake");
    check(count == held_count, "count moved on wake");
    end_case();

    // NO INPUT CLOCK
    begin_case("clock_loss_drops_locked");
    wait_locked(10, reached);
    apb_write(STATUS, 32'he0);
    input_clock = 1'b0;
    stop_time = $time;
    wait (!locked);
    check($time - stop_time < (MONITOR_LIMIT + 6) * 2.0 * pclk_half,
          $sformatf("locked dropped %0t after the clock stopped", $time - stop_time));
    check(clk_div == 1'b0, "clk_div running");
    apb_read(STATUS, value);
    check(!value[9] && value[5] && !value[4], $sformatf("STATUS %h with the clock stopped", value));
    input_clock = 1'b1;
    #200;
    check(!locked, "locked before the blanking and qualification");
    wait_locked(5, reached);
    check(reached, "no lock after the clock returned");
    apb_write(STATUS, 32'h20);
    apb_read(STATUS, value);
    check(!value[5], "lost_lock not cleared by a write of 1");
    end_case();

    begin_case("clock_loss_with_auto_relock");
    apb_write(CTRL, 32'h4);
    input_clock = 1'b0;
    #((MONITOR_LIMIT + 40) * 2.0 * pclk_half);
    guard_seen = 1'b0;
    input_clock = 1'b1;
    #2000;
    check(guard_seen, "no new search after the clock returned");
    wait_locked(10, reached);
    check(reached, "no lock after the new search");
    apb_write(CTRL, 32'h0);
    end_case();

    // READ ACROSS A CLOCK LOSS
    // The clock stops just after a CODES read has asked for its snapshot. The read must end
    // once the monitor drops clock_alive, and the snapshot must not move until the clock is back.
    begin_case("read_across_clock_loss");
    wait_locked(10, reached);
    fork
      apb_read(CODES, value);
      begin
        @(posedge psel);
        @(posedge pclk);
        #2 input_clock = 1'b0;
      end
    join
    check(read_wait_cycles <= MONITOR_LIMIT + 10, $sformatf("CODES read waited %0d cycles with the clock stopped",
                                                            read_wait_cycles));
    check(dut.snapshot_busy, "snapshot taken although the clock stopped before it");
    check(!dut.clock_alive, "read ended with clock_alive high");
    held_snapshot = dut.snapshot;
    apb_read(CODES, pwdata);
    check(read_wait_cycles == READ_WAIT && pwdata == value, "second read with the clock stopped differs or waits");
    #((MONITOR_LIMIT + 40) * 2.0 * pclk_half);
    check(dut.snapshot == held_snapshot, "snapshot moved while the clock was stopped");
    input_clock = 1'b1;
    apb_read(CODES, pwdata);                   // while the monitor still holds the clock lost
    wait_locked(10, reached);
    check(reached, "no lock after the clock returned");
    check(!dut.snapshot_busy, "the request left in flight was not answered");
    check(snapshot_races == 0, $sformatf("snapshot changed %0d times with no read waiting for it", snapshot_races));
    apb_read(CODES, value);
    check(read_wait_cycles > 0, "CODES read after the return did not wait");
    check(value[5:0] == count && value[24] == invert, $sformatf("CODES %h after the return", value));
    end_case();

    // WRITE DURING A RESET OF RST_N
    // FORCE and TRACK written while only the clk_div side is held in reset must cross after it.
    begin_case("writes_during_rst_n_cross_after_it");
    @(posedge pclk);
    #3 rst_n = 1'b0;
    apb_write(FORCE, {7'd0, 1'b1, 3'd0, 5'd17, 3'd0, 5'd4, 2'd0, 6'd3});
    apb_write(TRACK, 32'h0000_0a15);
    #200 rst_n = 1'b1;
    #2000;
    check(dut.force_codes == {1'b1, 5'd17, 5'd4, 6'd3}, $sformatf("FORCE on clk_div %h after the reset", dut.force_codes));
    check(delivered_ratios == {6'h0a, 6'h15}, $sformatf("ratios %h delivered after the reset", delivered_ratios));
    wait_locked(10, reached);
    check(reached, "no lock after the reset");
    end_case();

    // CAL FAIL
    begin_case("cal_fail_park_and_restart");
    stuck = 1'b1;
    stuck_value = 1'b1;
    apb_write(CTRL, 32'h20);
    #6000;
    check(!run, "run high after cal_fail");
    apb_read(STATUS, value);
    check(value[6] && state_of(value) == S_PARK && value[8], $sformatf("STATUS %h after cal_fail", value));
    stuck = 1'b0;
    apb_write(CTRL, 32'h20);
    #400;
    check(run, "restart did not wake the park");
    wait_locked(10, reached);
    check(reached, "no lock after restart from cal_fail");
    apb_read(STATUS, value);
    check(value[6], "cal_fail not sticky");
    apb_write(STATUS, 32'h40);
    apb_read(STATUS, value);
    check(!value[6], "cal_fail not cleared by a write of 1");
    end_case();

    // OVERRUN
    begin_case("overrun_sticky");
    @(posedge clk_div);
    #2 overrun = 1'b1;
    @(posedge clk_div);
    #2 overrun = 1'b0;
    #1000;
    apb_read(STATUS, value);
    check(value[7], "overrun not set");
    apb_write(STATUS, 32'h80);
    apb_read(STATUS, value);
    check(!value[7], "overrun not cleared");
    end_case();
  endtask

  initial begin
    foreach (pclk_halves[i]) begin
      pclk_half = pclk_halves[i];
      suite = $sformatf("%.2fMHz_", 500.0 / pclk_half);
      run_suite();
    end

    $display("failed_cases = %0d", failed_cases);
    $display("cases = %0d", cases);
    if (failed_cases != 0)
      $display("tb_regs: %0d of %0d cases failed", failed_cases, cases);
    $finish;
  end

  initial begin
    #20ms;
    $display("failed_cases = 99");
    $display("tb_regs: time limit");
    $finish;
  end

endmodule
