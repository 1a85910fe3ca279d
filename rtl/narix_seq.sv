// Start-up, search, tracking and park sequencer of the Narix DLL, clocked by clk_div.
module narix_seq (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        standby,              // asynchronous level, CTRL.standby
  input  logic        clock_ok,             // asynchronous level, low while clk_div is lost
  input  logic        wake,                 // asynchronous level, clears a cal_fail park
  input  logic        pd_late,
  input  logic        overrun,
  input  logic        bypass_mode,
  input  logic        auto_relock,
  input  logic        override,
  input  logic        restart,
  input  logic        load_track,
  input  logic [5:0]  force_count,
  input  logic [4:0]  force_coarse,
  input  logic [4:0]  force_fine,
  input  logic        force_invert,
  input  logic        ratio_load,
  input  logic [5:0]  ratio_fine_per_coarse,
  input  logic [5:0]  ratio_coarse_per_count,
  output logic        run,
  output logic [5:0]  count,
  output logic        invert,
  output logic        bypass,
  output logic [31:0] coarse_sel,
  output logic [30:0] fine_sel,
  output logic        locked,
  output logic [3:0]  state,
  output logic [4:0]  coarse,
  output logic [4:0]  fine,
  output logic [5:0]  fine_per_coarse,
  output logic [5:0]  coarse_per_count,
  output logic        lost_lock,            // one cycle
  output logic        cal_fail,             // held while parked by a failed search
  output logic        overrun_seen,         // one cycle
  output logic        heartbeat
);

  // STATE CODES
  localparam logic [3:0] S_RESET    = 4'd0;
  localparam logic [3:0] S_GUARD    = 4'd1;
  localparam logic [3:0] S_COUNT    = 4'd2;
  localparam logic [3:0] S_COARSE   = 4'd3;
  localparam logic [3:0] S_FINE     = 4'd4;
  localparam logic [3:0] S_TRACK    = 4'd5;
  localparam logic [3:0] S_PARK     = 4'd6;
  localparam logic [3:0] S_BLANK    = 4'd7;
  localparam logic [3:0] S_OVERRIDE = 4'd8;

  // PRESETS
  localparam logic [5:0] GUARD_COUNT         = 6'd2;
  localparam logic [4:0] GUARD_COARSE_BYPASS = 5'd3;
  localparam logic [4:0] GUARD_RAISE         = 5'd2;
  localparam logic [5:0] RESET_FINE_PER_COARSE  = 6'd13;
  localparam logic [5:0] RESET_COARSE_PER_COUNT = 6'd7;

  // Waits are counted in clk_div edges before the deciding edge. One edge of wait puts
  // the decision on the second edge after the move, 8 reference cycles later.
  localparam logic [1:0] SETTLE_WAIT = 2'd1;
  localparam logic [1:0] HOLD_WAIT   = 2'd3;

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       core_rst_n;

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n)
      reset_pipe <= 2'b00;
    else
      reset_pipe <= {reset_pipe[0], 1'b1};

  assign core_rst_n = reset_pipe[1];

  // STANDBY PARK
  // Clearing CTRL.standby must wake a core whose clk_div has stopped, so the park flop
  // and its synchroniser clear asynchronously. They set again only through the
  // synchroniser, so the release of the clear never races a set.
  logic       standby_clear_n;
  logic [1:0] standby_pipe;
  logic       standby_seen;
  logic       standby_park;

  assign standby_clear_n = rst_n && standby;
  assign standby_seen    = standby_pipe[1];

  always_ff @(posedge clk_div or negedge standby_clear_n)
    if (!standby_clear_n) begin
      standby_pipe <= 2'b00;
      standby_park <= 1'b0;
    end else begin
      standby_pipe <= {standby_pipe[0], 1'b1};
      standby_park <= standby_seen;
    end

  // CLOCK RETURN
  // The pclk monitor drops clock_ok while clk_div is missing. Its release passes two
  // flops here, and clock_seen also gates locked at once.
  logic       clock_clear_n;
  logic [1:0] clock_pipe;
  logic       clock_seen;

  assign clock_clear_n = rst_n && clock_ok;
  assign clock_seen    = clock_pipe[1];

  always_ff @(posedge clk_div or negedge clock_clear_n)
    if (!clock_clear_n)
      clock_pipe <= 2'b00;
    else
      clock_pipe <= {clock_pipe[0], 1'b1};

  // FAIL PARK
  logic fail_clear_n;
  logic fail_park;
  logic fail_now;

  assign fail_clear_n = rst_n && !wake;

  always_ff @(posedge clk_div or negedge fail_clear_n)
    if (!fail_clear_n)
      fail_park <= 1'b0;
    else if (fail_now)
      fail_park <= 1'b1;

  assign run = !(standby_park || fail_park);

  // DECISION
  // An overrun means a cell ran past half a period, so it counts as too much delay.
  logic late;

  assign late = pd_late && !overrun;

  // PREEMPTION
  logic preempt;
  logic tracking;

  assign preempt  = !clock_seen || standby_seen || override || load_track || restart
                 || bypass != bypass_mode;
  assign tracking = state == S_TRACK && !preempt;

  // TRACKING FILTER
  logic [4:0]        track_coarse;
  logic [4:0]        track_fine;
  logic              moved;
  logic              blocked;
  logic signed [4:0] delta;

  narix_track track (
    .clk             (clk_div),
    .rst_n           (core_rst_n),
    .restart         (!tracking),
    .update          (tracking),
    .late            (late),
    .fine_per_coarse (fine_per_coarse),
    .coarse          (coarse),
    .fine            (fine),
    .coarse_next     (track_coarse),
    .fine_next       (track_fine),
    .moved           (moved),
    .blocked         (blocked),
    .delta           (delta)
  );

  // LOCK DETECT
  logic lock_held;
  logic run_away;

  narix_lock lock (
    .clk      (clk_div),
    .rst_n    (core_rst_n),
    .restart  (!tracking),
    .update   (tracking),
    .late     (late),
    .blocked  (blocked),
    .delta    (delta),
    .locked   (lock_held),
    .run_away (run_away)
  );

  assign locked = lock_held && clock_seen;

  // SEARCH REGISTERS
  logic [1:0] wait_count;
  logic [6:0] low, high;                       // last late and first early code of the bracket
  logic [6:0] step;                            // count doubling step above the guard
  logic       doubling;
  logic       second_pass;
  logic       guard_raised;
  logic       first_late;                      // PD decision with invert 0 at the guard
  logic [4:0] first_coarse;                    // coarse result at count c-1
  logic       first_coarse_top;
  logic       coarse_top;                      // coarse search ended with the PD late
  logic [4:0] first_fine;                      // fine result at the lock coarse code
  logic       first_fine_top;
  logic       codes_valid;                     // a search or load finished since the last start
  logic       failed;
  logic       clock_returned;

  assign cal_fail = failed;

  // SEARCH WAIT
  // The count holds while a coarse move of several cells is half way out, so the decision
  // keeps its 8 reference cycles from the second select word.
  logic       coarse_moving;
  logic       settling;
  logic [1:0] wait_less;

  assign coarse_moving = coarse_sel != thermometer(coarse);
  assign settling      = wait_count != 0 || coarse_moving;
  assign wait_less     = coarse_moving ? wait_count : wait_count - 2'd1;

  // NEXT STATE
  logic [3:0] state_d;
  logic [5:0] count_d;
  logic [4:0] coarse_d, fine_d;
  logic       invert_d;
  logic [1:0] wait_d;
  logic [6:0] low_d, high_d, step_d;
  logic       doubling_d, second_pass_d, guard_raised_d, first_late_d;
  logic [4:0] first_coarse_d, first_fine_d;
  logic       first_coarse_top_d, coarse_top_d, first_fine_top_d;
  logic       codes_valid_d, failed_d, clock_returned_d;
  logic [5:0] fine_per_coarse_d, coarse_per_count_d;
  logic       lost_now;

  // bracket after this decision
  logic [6:0] low_new, high_new, middle_new;
  logic       bracket_open;
  logic       high_top;                        // no early code found, the PD is late at the top
  logic [4:0] low_code, middle_code;
  logic [5:0] middle_count, count_below_early;
  logic [6:0] early_less_one;
  logic [6:0] step_next, count_doubled;
  logic [5:0] count_probe;

  assign high_top          = high_new == 7'd32;
  assign low_code          = low_new[4:0];
  assign middle_code       = middle_new[4:0];
  assign middle_count      = middle_new[5:0];
  assign early_less_one    = high_new - 7'd1;
  assign count_below_early = early_less_one[5:0];
  assign step_next         = step << 1;
  assign count_doubled     = {1'b0, GUARD_COUNT} + step_next;
  assign count_probe       = count_doubled > 7'd63 ? 6'd63 : count_doubled[5:0];

  always_comb begin
    logic [6:0] probe;
    case (state)
      S_COUNT:  probe = {1'b0, count};
      S_COARSE: probe = {2'b0, coarse};
      default:  probe = {2'b0, fine};
    endcase
    low_new      = late ? probe : low;
    high_new     = late ? high : probe;
    middle_new   = (low_new + high_new) >> 1;
    bracket_open = high_new - low_new > 7'd1;
  end

  always_comb begin
    state_d            = state;
    count_d            = count;
    coarse_d           = coarse;
    fine_d             = fine;
    invert_d           = invert;
    wait_d             = wait_count;
    low_d              = low;
    high_d             = high;
    step_d             = step;
    doubling_d         = doubling;
    second_pass_d      = second_pass;
    guard_raised_d     = guard_raised;
    first_late_d       = first_late;
    first_coarse_d     = first_coarse;
    first_coarse_top_d = first_coarse_top;
    coarse_top_d       = coarse_top;
    first_fine_d       = first_fine;
    first_fine_top_d   = first_fine_top;
    codes_valid_d      = codes_valid;
    failed_d           = failed;
    clock_returned_d   = clock_returned;
    fine_per_coarse_d  = fine_per_coarse;
    coarse_per_count_d = coarse_per_count;
    fail_now           = 1'b0;
    lost_now           = 1'b0;

    if (ratio_load) begin
      fine_per_coarse_d  = ratio_fine_per_coarse;
      coarse_per_count_d = ratio_coarse_per_count;
    end

    if (!clock_seen) begin
      state_d          = S_BLANK;
      wait_d           = HOLD_WAIT;
      clock_returned_d = 1'b1;
    end else if (standby_seen) begin
      state_d = S_PARK;
    end else if (override || load_track) begin
      state_d       = override ? S_OVERRIDE : S_TRACK;
      count_d       = force_count;
      coarse_d      = force_coarse;
      fine_d        = force_fine;
      invert_d      = force_invert;
      codes_valid_d = 1'b1;
      failed_d      = 1'b0;
    end else if (restart || bypass != bypass_mode) begin
      start_search();
    end else begin
      case (state)
        S_RESET:
          start_search();

        S_PARK:
          if (!failed) begin
            state_d = S_BLANK;
            wait_d  = HOLD_WAIT;
          end

        S_BLANK:
          if (wait_count != 0) begin
            wait_d = wait_count - 2'd1;
          end else if (codes_valid && !(clock_returned && auto_relock)) begin
            state_d          = S_TRACK;
            clock_returned_d = 1'b0;
          end else begin
            start_search();
          end

        S_OVERRIDE:
          state_d = S_TRACK;

        S_GUARD:
          if (settling) begin
            wait_d = wait_less;
          end else if (!invert) begin
            first_late_d = late;
            invert_d     = 1'b1;
            wait_d       = SETTLE_WAIT;
          end else if (first_late != late) begin
            // keep the setting that read late
            invert_d = !first_late;
            if (bypass_mode)
              start_coarse({2'b0, coarse});
            else
              start_count();
          end else if (!guard_raised) begin
            guard_raised_d = 1'b1;
            coarse_d       = coarse + GUARD_RAISE;
            invert_d       = 1'b0;
            wait_d         = HOLD_WAIT;
          end else begin
            fail();
          end

        S_COUNT:
          if (settling) begin
            wait_d = wait_less;
          end else if (doubling && late) begin
            low_d = {1'b0, count};
            if (count == 6'd63) begin
              start_coarse_at(count, 7'd0);
            end else begin
              step_d  = step_next;
              count_d = count_probe;
              wait_d  = SETTLE_WAIT;
            end
          end else begin
            doubling_d = 1'b0;
            low_d      = low_new;
            high_d     = high_new;
            if (bracket_open) begin
              count_d = middle_count;
              wait_d  = SETTLE_WAIT;
            end else begin
              // the first early count c is high_new, and the coarse search starts at c-1
              start_coarse_at(count_below_early, 7'd0);
            end
          end

        S_COARSE:
          if (settling) begin
            wait_d = wait_less;
          end else begin
            low_d  = low_new;
            high_d = high_new;
            if (bracket_open) begin
              coarse_d = middle_code;
              wait_d   = SETTLE_WAIT;
            end else if (!bypass_mode && !second_pass) begin
              first_coarse_d     = low_code;
              first_coarse_top_d = high_top;
              second_pass_d      = 1'b1;
              count_d            = count - 6'd1;
              low_d              = 7'd0;
              high_d             = 7'd32;
              coarse_d           = 5'd16;
              wait_d             = SETTLE_WAIT;
            end else begin
              coarse_top_d = high_top;
              if (!bypass_mode && !first_coarse_top && !high_top
                  && low_code > first_coarse)
                coarse_per_count_d = {1'b0, low_code - first_coarse};
              start_fine(low_code);
              second_pass_d = 1'b0;
            end
          end

        S_FINE:
          if (settling) begin
            wait_d = wait_less;
          end else begin
            low_d  = low_new;
            high_d = high_new;
            if (bracket_open) begin
              fine_d = middle_code;
              wait_d = SETTLE_WAIT;
            end else if (!second_pass) begin
              if (coarse_top && high_top) begin
                fail();
              end else if (coarse == 5'd0) begin
                finish_search(coarse, low_code);
              end else begin
                first_fine_d     = low_code;
                first_fine_top_d = high_top;
                second_pass_d    = 1'b1;
                start_fine(coarse - 5'd1);
              end
            end else begin
              if (!first_fine_top && !high_top && low_code > first_fine)
                fine_per_coarse_d = {1'b0, low_code - first_fine};
              if (distance_to_middle(low_code) < distance_to_middle(first_fine)
                  && !high_top)
                finish_search(coarse, low_code);
              else
                finish_search(coarse + 5'd1, first_fine);
            end
          end

        S_TRACK: begin
          coarse_d = track_coarse;
          fine_d   = track_fine;
          lost_now = blocked || (run_away && lock_held);
          if (lost_now && auto_relock)
            start_search();
        end

        default:
          start_search();
      endcase
    end

    if (bypass_mode)
      count_d = 6'd0;
  end

  // SEARCH STEPS
  // A search that would start under a lock passes one blanking edge first, so locked
  // is low before count moves.
  task automatic start_search();
    if (lock_held) begin
      state_d       = S_BLANK;
      wait_d        = 2'd0;
      codes_valid_d = 1'b0;
    end else begin
      start_guard();
    end
  endtask

  task automatic start_guard();
    state_d          = S_GUARD;
    count_d          = GUARD_COUNT;
    coarse_d         = bypass_mode ? GUARD_COARSE_BYPASS : 5'd0;
    fine_d           = 5'd0;
    invert_d         = 1'b0;
    wait_d           = HOLD_WAIT;
    guard_raised_d   = 1'b0;
    second_pass_d    = 1'b0;
    codes_valid_d    = 1'b0;
    failed_d         = 1'b0;
    clock_returned_d = 1'b0;
  endtask

  task automatic start_count();
    state_d    = S_COUNT;
    doubling_d = 1'b1;
    step_d     = 7'd1;
    low_d      = {1'b0, GUARD_COUNT};
    high_d     = 7'd64;
    count_d    = GUARD_COUNT + 6'd1;
    wait_d     = SETTLE_WAIT;
  endtask

  task automatic start_coarse(input logic [6:0] floor);
    state_d       = S_COARSE;
    second_pass_d = 1'b0;
    low_d         = floor;
    high_d        = 7'd32;
    coarse_d      = 5'((floor + 7'd32) >> 1);
    fine_d        = 5'd0;
    wait_d        = SETTLE_WAIT;
  endtask

  task automatic start_coarse_at(input logic [5:0] at_count, input logic [6:0] floor);
    count_d = at_count;
    start_coarse(floor);
  endtask

  task automatic start_fine(input logic [4:0] at_coarse);
    state_d  = S_FINE;
    coarse_d = at_coarse;
    low_d    = 7'd0;
    high_d   = 7'd32;
    fine_d   = 5'd16;
    wait_d   = SETTLE_WAIT;
  endtask

  task automatic finish_search(input logic [4:0] lock_coarse, input logic [4:0] lock_fine);
    state_d       = S_TRACK;
    coarse_d      = lock_coarse;
    fine_d        = lock_fine;
    second_pass_d = 1'b0;
    codes_valid_d = 1'b1;
  endtask

  task automatic fail();
    state_d  = S_PARK;
    failed_d = 1'b1;
    fail_now = 1'b1;
  endtask

  function automatic logic [5:0] distance_to_middle(input logic [4:0] code);
    distance_to_middle = code > 5'd15 ? {code, 1'b0} - 6'd31 : 6'd31 - {code, 1'b0};
  endfunction

  // COARSE SELECT SEQUENCE
  // A move of two or more cells goes out as two words, make-before-break like the slow
  // deselect of a one-cell move. Going up, the first word opens the pass selects beyond
  // the turning cell and the second passes the old turning cell. Going down, the first
  // word turns the new cell and the second idles the cells beyond it. Each word is built
  // from the selects in force, not from coarse, because a restart, override or load can
  // move coarse again while the first word is out.
  logic [4:0]  select_turn;                    // lowest cell with its select low
  logic [4:0]  turn_low, turn_high;
  logic [31:0] select_opened, coarse_sel_d;

  always_comb begin
    select_turn = 5'd31;
    for (int i = 31; i >= 0; i--)
      if (!coarse_sel[i])
        select_turn = 5'(i);
  end

  assign turn_low      = coarse_d < select_turn ? coarse_d : select_turn;
  assign turn_high     = coarse_d < select_turn ? select_turn : coarse_d;
  assign select_opened = thermometer(turn_high) & ~(32'd1 << turn_low);
  assign coarse_sel_d  = select_opened == coarse_sel ? thermometer(coarse_d) : select_opened;

  // REGISTERS
  always_ff @(posedge clk_div or negedge core_rst_n)
    if (!core_rst_n) begin
      state            <= S_RESET;
      count            <= GUARD_COUNT;
      coarse           <= 5'd0;
      fine             <= 5'd0;
      invert           <= 1'b0;
      bypass           <= 1'b0;
      coarse_sel       <= '0;
      fine_sel         <= '0;
      wait_count       <= '0;
      low              <= '0;
      high             <= '0;
      step             <= '0;
      doubling         <= 1'b0;
      second_pass      <= 1'b0;
      guard_raised     <= 1'b0;
      first_late       <= 1'b0;
      first_coarse     <= '0;
      first_coarse_top <= 1'b0;
      coarse_top       <= 1'b0;
      first_fine       <= '0;
      first_fine_top   <= 1'b0;
      codes_valid      <= 1'b0;
      failed           <= 1'b0;
      clock_returned   <= 1'b0;
      fine_per_coarse  <= RESET_FINE_PER_COARSE;
      coarse_per_count <= RESET_COARSE_PER_COUNT;
      lost_lock        <= 1'b0;
      overrun_seen     <= 1'b0;
      heartbeat        <= 1'b0;
    end else begin
      state            <= state_d;
      count            <= count_d;
      coarse           <= coarse_d;
      fine             <= fine_d;
      invert           <= invert_d;
      bypass           <= bypass_mode;
      coarse_sel       <= coarse_sel_d;
      fine_sel         <= fine_thermometer(fine_d);
      wait_count       <= wait_d;
      low              <= low_d;
      high             <= high_d;
      step             <= step_d;
      doubling         <= doubling_d;
      second_pass      <= second_pass_d;
      guard_raised     <= guard_raised_d;
      first_late       <= first_late_d;
      first_coarse     <= first_coarse_d;
      first_coarse_top <= first_coarse_top_d;
      coarse_top       <= coarse_top_d;
      first_fine       <= first_fine_d;
      first_fine_top   <= first_fine_top_d;
      codes_valid      <= codes_valid_d;
      failed           <= failed_d;
      clock_returned   <= clock_returned_d;
      fine_per_coarse  <= fine_per_coarse_d;
      coarse_per_count <= coarse_per_count_d;
      lost_lock        <= lost_now;
      overrun_seen     <= overrun;
      heartbeat        <= !heartbeat;
    end

  // THERMOMETER DECODE
  function automatic logic [31:0] thermometer(input logic [4:0] code);
    thermometer = (32'd1 << code) - 32'd1;
  endfunction

  function automatic logic [30:0] fine_thermometer(input logic [4:0] code);
    logic [31:0] word;
    word             = thermometer(code);
    fine_thermometer = word[30:0];
  endfunction

endmodule
