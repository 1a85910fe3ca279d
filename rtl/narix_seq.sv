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
  output logic        sel_ready,            // toggles with each select word
  output logic        locked,
  output logic [3:0]  state,
  output logic [4:0]  coarse,
  output logic [4:0]  fine,
  output logic [5:0]  fine_per_coarse,
  output logic [5:0]  coarse_per_count,
  output logic        lost_lock,            // one cycle
  output logic        cal_fail,             // held while parked by a failed search
  output logic        overrun_seen          // one cycle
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
  // The mode synchroniser in narix_ctrl has the same two flops on rst_n, so the first
  // state after reset already sees the mode that CTRL asks for.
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

  // DECISION
  // An overrun means a cell ran past half a period, so it counts as too much delay.
  // pd_late and overrun arrive late in the clk_div cycle. Every next state is built
  // for both decisions from registered values, and late only picks one at the flops.
  logic late;

  assign late = pd_late && !overrun;

  // REGISTERED STATE
  typedef struct packed {
    logic [3:0]  state;
    logic [5:0]  count;
    logic [4:0]  coarse;
    logic [4:0]  fine;
    logic        invert;
    logic        bypass;
    logic [31:0] coarse_sel;
    logic [30:0] fine_sel;
    logic [4:0]  select_turn;                  // lowest cell with its select low
    logic [4:0]  select_high;                  // top of the opened section
    logic        select_settled;               // coarse_sel is a thermometer code
    logic [1:0]  wait_count;
    logic        codes_valid;                  // a search or load finished since the last start
    logic        failed;
    logic        clock_returned;
    logic [5:0]  fine_per_coarse;
    logic [5:0]  coarse_per_count;
    logic        lost_lock;
  } control_t;

  // Bracket, bisection and learning state, clocked only while a search can run.
  typedef struct packed {
    logic [6:0] low;                           // last late code of the bracket
    logic [6:0] high;                          // first early code
    logic [6:0] step;                          // count doubling step above the guard
    logic       doubling;
    logic       second_pass;
    logic       guard_raised;
    logic       first_late;                    // PD decision with invert 0 at the guard
    logic [4:0] first_coarse;                  // coarse result at count c-1
    logic       first_coarse_top;
    logic       coarse_top;                    // coarse search ended with the PD late
    logic [4:0] first_fine;                    // fine result at the lock coarse code
    logic       first_fine_top;
  } search_t;

  control_t now;
  search_t  search;

  assign state            = now.state;
  assign count            = now.count;
  assign coarse           = now.coarse;
  assign fine             = now.fine;
  assign invert           = now.invert;
  assign bypass           = now.bypass;
  assign coarse_sel       = now.coarse_sel;
  assign fine_sel         = now.fine_sel;
  assign fine_per_coarse  = now.fine_per_coarse;
  assign coarse_per_count = now.coarse_per_count;
  assign lost_lock        = now.lost_lock;
  assign cal_fail         = now.failed;

  // PREEMPTION
  logic preempt;
  logic tracking;

  assign preempt  = !clock_seen || standby_seen || override || load_track || restart
                 || now.bypass != bypass_mode;
  assign tracking = now.state == S_TRACK && !preempt && now.select_settled;

  // TRACKING FILTER
  logic [1:0][4:0] track_coarse, track_fine, track_delta;
  logic [1:0]      track_carry, track_blocked;
  logic [3:0]      track_step;

  narix_track track (
    .clk             (clk_div),
    .rst_n           (core_rst_n),
    .restart         (!tracking),
    .update          (tracking),
    .late            (late),
    .fine_per_coarse (now.fine_per_coarse),
    .coarse          (now.coarse),
    .fine            (now.fine),
    .coarse_next     (track_coarse),
    .fine_next       (track_fine),
    .carry           (track_carry),
    .blocked         (track_blocked),
    .delta           (track_delta),
    .step_size       (track_step)
  );

  // LOCK DETECT
  logic       lock_held;
  logic [1:0] run_away;
  logic       run_near;

  narix_lock lock (
    .clk      (clk_div),
    .rst_n    (core_rst_n),
    .restart  (!tracking),
    .update   (tracking),
    .late     (late),
    .delta    (track_delta),
    .blocked  (track_blocked),
    .locked   (lock_held),
    .run_away (run_away),
    .run_near (run_near)
  );

  assign locked = lock_held && clock_seen;

  // SEARCH WAIT
  // The count holds while a coarse move of several cells is half way out, so the decision
  // keeps its 8 reference cycles from the second select word.
  logic       coarse_moving;
  logic       settling;
  logic [1:0] wait_less;

  assign coarse_moving = !(now.select_settled && now.select_turn == now.coarse);
  assign settling      = now.wait_count != 0 || coarse_moving;
  assign wait_less     = coarse_moving ? now.wait_count : now.wait_count - 2'd1;

  // SEARCH PROBE
  // Combinational blocks of this file use always @*, because Icarus reports every field
  // select of a struct read in always_comb.
  logic [6:0] probe;

  always @*
    case (now.state)
      S_COUNT:  probe = {1'b0, now.count};
      S_COARSE: probe = {2'b0, now.coarse};
      default:  probe = {2'b0, now.fine};
    endcase

  // TRACKING SELECT MOVES
  // A tracking carry moves coarse by one cell, which sets the select of the turning cell
  // or clears the one below it. Both words come from the registered selects bit by bit.
  logic [31:0] select_added, select_removed;

  always @*
    for (int i = 0; i < 32; i++) begin
      select_added[i]   = coarse_sel[i] || (i == 0 ? 1'b1 : coarse_sel[i-1]);
      select_removed[i] = coarse_sel[i] && (i == 31 ? 1'b0 : coarse_sel[i+1]);
    end

  // NEXT STATE
  control_t now_if_early, now_if_late;
  search_t  search_if_early, search_if_late;
  logic     fail_if_early, fail_if_late;

  for (genvar decision = 0; decision < 2; decision++) begin : candidate
    logic     late_read;
    control_t next;
    search_t  search_d;
    logic     fail_now;

    assign late_read = decision != 0;

    // bracket after this decision
    logic [6:0] low_new, high_new, middle_new;
    logic       bracket_open;
    logic       high_top;                      // no early code found, the PD is late at the top
    logic [4:0] low_code, middle_code;
    logic [6:0] early_less_one;
    logic [6:0] step_next, count_doubled;
    logic [5:0] count_probe;

    assign low_new        = late_read ? probe : search.low;
    assign high_new       = late_read ? search.high : probe;
    assign middle_new     = (low_new + high_new) >> 1;
    assign bracket_open   = high_new - low_new > 7'd1;
    assign high_top       = high_new == 7'd32;
    assign low_code       = low_new[4:0];
    assign middle_code    = middle_new[4:0];
    assign early_less_one = high_new - 7'd1;
    assign step_next      = search.step << 1;
    assign count_doubled  = {1'b0, GUARD_COUNT} + step_next;
    assign count_probe    = count_doubled > 7'd63 ? 6'd63 : count_doubled[5:0];

    always @* begin
      next           = now;
      search_d       = search;
      fail_now       = 1'b0;
      next.lost_lock = 1'b0;

      if (ratio_load) begin
        next.fine_per_coarse  = ratio_fine_per_coarse;
        next.coarse_per_count = ratio_coarse_per_count;
      end

      if (!clock_seen) begin
        next.state          = S_BLANK;
        next.wait_count     = HOLD_WAIT;
        next.clock_returned = 1'b1;
      end else if (standby_seen) begin
        next.state = S_PARK;
      end else if (override || load_track) begin
        next.state       = override ? S_OVERRIDE : S_TRACK;
        next.count       = force_count;
        next.coarse      = force_coarse;
        next.fine        = force_fine;
        next.invert      = force_invert;
        next.bypass      = bypass_mode;
        next.codes_valid = 1'b1;
        next.failed      = 1'b0;
      end else if (restart || now.bypass != bypass_mode) begin
        start_search();
      end else begin
        case (now.state)
          S_RESET:
            start_search();

          S_PARK:
            if (!now.failed) begin
              next.state      = S_BLANK;
              next.wait_count = HOLD_WAIT;
            end

          S_BLANK:
            if (now.wait_count != 0) begin
              next.wait_count = now.wait_count - 2'd1;
            end else if (now.codes_valid && !(now.clock_returned && auto_relock)) begin
              next.state          = S_TRACK;
              next.clock_returned = 1'b0;
            end else begin
              start_search();
            end

          S_OVERRIDE:
            next.state = S_TRACK;

          S_GUARD:
            if (settling) begin
              next.wait_count = wait_less;
            end else if (!now.invert) begin
              search_d.first_late = late_read;
              next.invert         = 1'b1;
              next.wait_count     = SETTLE_WAIT;
            end else if (search.first_late != late_read) begin
              // keep the setting that read late
              next.invert = !search.first_late;
              if (bypass_mode)
                start_coarse({2'b0, now.coarse});
              else
                start_count();
            end else if (!search.guard_raised) begin
              search_d.guard_raised = 1'b1;
              next.coarse           = now.coarse + GUARD_RAISE;
              next.invert           = 1'b0;
              next.wait_count       = HOLD_WAIT;
            end else begin
              fail();
            end

          S_COUNT:
            if (settling) begin
              next.wait_count = wait_less;
            end else if (search.doubling && late_read) begin
              search_d.low = {1'b0, now.count};
              if (now.count == 6'd63) begin
                start_coarse_at(now.count, 7'd0);
              end else begin
                search_d.step   = step_next;
                next.count      = count_probe;
                next.wait_count = SETTLE_WAIT;
              end
            end else begin
              search_d.doubling = 1'b0;
              search_d.low      = low_new;
              search_d.high     = high_new;
              if (bracket_open) begin
                next.count      = middle_new[5:0];
                next.wait_count = SETTLE_WAIT;
              end else begin
                // the first early count c is high_new, and the coarse search starts at c-1
                start_coarse_at(early_less_one[5:0], 7'd0);
              end
            end

          S_COARSE:
            if (settling) begin
              next.wait_count = wait_less;
            end else begin
              search_d.low  = low_new;
              search_d.high = high_new;
              if (bracket_open) begin
                next.coarse     = middle_code;
                next.wait_count = SETTLE_WAIT;
              end else if (!bypass_mode && !search.second_pass) begin
                search_d.first_coarse     = low_code;
                search_d.first_coarse_top = high_top;
                search_d.second_pass      = 1'b1;
                search_d.low              = 7'd0;
                search_d.high             = 7'd32;
                next.count                = now.count - 6'd1;
                next.coarse               = 5'd16;
                next.wait_count           = SETTLE_WAIT;
              end else begin
                search_d.coarse_top = high_top;
                if (!bypass_mode && !search.first_coarse_top && !high_top
                    && low_code > search.first_coarse)
                  next.coarse_per_count = {1'b0, low_code - search.first_coarse};
                start_fine(low_code);
                search_d.second_pass = 1'b0;
              end
            end

          S_FINE:
            if (settling) begin
              next.wait_count = wait_less;
            end else begin
              search_d.low  = low_new;
              search_d.high = high_new;
              if (bracket_open) begin
                next.fine       = middle_code;
                next.wait_count = SETTLE_WAIT;
              end else if (!search.second_pass) begin
                if (search.coarse_top && high_top) begin
                  fail();
                end else if (now.coarse == 5'd0) begin
                  finish_search(now.coarse, low_code);
                end else begin
                  search_d.first_fine     = low_code;
                  search_d.first_fine_top = high_top;
                  search_d.second_pass    = 1'b1;
                  start_fine(now.coarse - 5'd1);
                end
              end else begin
                if (!search.first_fine_top && !high_top && low_code > search.first_fine)
                  next.fine_per_coarse = {1'b0, low_code - search.first_fine};
                if (distance_to_middle(low_code) < distance_to_middle(search.first_fine) && !high_top)
                  finish_search(now.coarse, low_code);
                else
                  finish_search(now.coarse + 5'd1, search.first_fine);
              end
            end

          // A word still half way out after a load is finished before tracking resumes. A lost
          // lock with auto_relock always passes one BLANK edge, so no tracking decision reaches
          // the guard codes and the select sequence in the same cycle.
          S_TRACK:
            if (tracking) begin
              next.lost_lock = track_blocked[decision] || (run_away[decision] && lock_held);
              if (next.lost_lock && auto_relock) begin
                next.state       = S_BLANK;
                next.wait_count  = 2'd0;
                next.codes_valid = 1'b0;
              end
            end

          default:
            start_search();
        endcase
      end

      if (next.bypass)
        next.count = 6'd0;

      next.fine_sel = fine_thermometer(next.fine);
      select_sequence();

      // Tracking codes bypass the select sequence, so a carry is one bit of the registered word.
      if (tracking && next.state == S_TRACK) begin
        next.coarse         = track_coarse[decision];
        next.fine           = track_fine[decision];
        next.fine_sel       = fine_thermometer(track_fine[decision]);
        next.coarse_sel     = !track_carry[decision] ? now.coarse_sel
                            : decision != 0          ? select_added
                                                     : select_removed;
        next.select_turn    = track_coarse[decision];
        next.select_high    = track_coarse[decision];
        next.select_settled = 1'b1;
      end
    end

    // COARSE SELECT SEQUENCE
    // A move of two or more cells goes out as two words, make-before-break like the slow
    // deselect of a one-cell move. Going up, the first word opens the pass selects beyond
    // the turning cell and the second passes the old turning cell. Going down, the first
    // word turns the new cell and the second idles the cells beyond it. Each word is built
    // from the word in force (turning cell and top of the opened section), not from coarse,
    // because a restart, override or load can move coarse again while the first word is out.
    task automatic select_sequence();
      logic [4:0]  target, turn_low, turn_high;
      logic        same_word;
      logic [31:0] opened;

      target    = next.coarse;
      same_word = target >= now.select_turn
               && (target == now.select_high || (now.select_settled && {1'b0, target} <= {1'b0, now.select_turn} + 6'd1));
      turn_low  = target < now.select_turn ? target : now.select_turn;
      turn_high = target < now.select_turn ? now.select_turn : target;

      if (same_word) begin
        next.coarse_sel     = thermometer(target);
        next.select_turn    = target;
        next.select_high    = target;
        next.select_settled = 1'b1;
      end else begin
        for (int i = 0; i < 32; i++)
          opened[i] = i < turn_high && i != turn_low;
        next.coarse_sel     = opened;
        next.select_turn    = turn_low;
        next.select_high    = turn_high;
        next.select_settled = {1'b0, turn_high} <= {1'b0, turn_low} + 6'd1;
      end
    endtask

    // SEARCH STEPS
    // A search that would start under a lock passes one blanking edge first, so locked
    // is low before count and bypass move.
    task automatic start_search();
      if (lock_held) begin
        next.state       = S_BLANK;
        next.wait_count  = 2'd0;
        next.codes_valid = 1'b0;
      end else begin
        start_guard();
      end
    endtask

    task automatic start_guard();
      next.state            = S_GUARD;
      next.bypass           = bypass_mode;
      next.count            = GUARD_COUNT;
      next.coarse           = bypass_mode ? GUARD_COARSE_BYPASS : 5'd0;
      next.fine             = 5'd0;
      next.invert           = 1'b0;
      next.wait_count       = HOLD_WAIT;
      next.codes_valid      = 1'b0;
      next.failed           = 1'b0;
      next.clock_returned   = 1'b0;
      search_d.guard_raised = 1'b0;
      search_d.second_pass  = 1'b0;
    endtask

    task automatic start_count();
      next.state        = S_COUNT;
      search_d.doubling = 1'b1;
      search_d.step     = 7'd1;
      search_d.low      = {1'b0, GUARD_COUNT};
      search_d.high     = 7'd64;
      next.count        = GUARD_COUNT + 6'd1;
      next.wait_count   = SETTLE_WAIT;
    endtask

    task automatic start_coarse(input logic [6:0] floor);
      next.state           = S_COARSE;
      search_d.second_pass = 1'b0;
      search_d.low         = floor;
      search_d.high        = 7'd32;
      next.coarse          = 5'((floor + 7'd32) >> 1);
      next.fine            = 5'd0;
      next.wait_count      = SETTLE_WAIT;
    endtask

    task automatic start_coarse_at(input logic [5:0] at_count, input logic [6:0] floor);
      next.count = at_count;
      start_coarse(floor);
    endtask

    task automatic start_fine(input logic [4:0] at_coarse);
      next.state      = S_FINE;
      next.coarse     = at_coarse;
      search_d.low    = 7'd0;
      search_d.high   = 7'd32;
      next.fine       = 5'd16;
      next.wait_count = SETTLE_WAIT;
    endtask

    task automatic finish_search(input logic [4:0] lock_coarse, input logic [4:0] lock_fine);
      next.state           = S_TRACK;
      next.coarse          = lock_coarse;
      next.fine            = lock_fine;
      search_d.second_pass = 1'b0;
      next.codes_valid     = 1'b1;
    endtask

    task automatic fail();
      next.state  = S_PARK;
      next.failed = 1'b1;
      fail_now    = 1'b1;
    endtask

    if (decision == 0) begin : early
      assign now_if_early    = next;
      assign search_if_early = search_d;
      assign fail_if_early   = fail_now;
    end else begin : late
      assign now_if_late    = next;
      assign search_if_late = search_d;
      assign fail_if_late   = fail_now;
    end
  end

  function automatic logic [5:0] distance_to_middle(input logic [4:0] code);
    distance_to_middle = code > 5'd15 ? {code, 1'b0} - 6'd31 : 6'd31 - {code, 1'b0};
  endfunction

  // THERMOMETER CODES
  function automatic logic [31:0] thermometer(input logic [4:0] code);
    for (int i = 0; i < 32; i++)
      thermometer[i] = i < code;
  endfunction

  function automatic logic [30:0] fine_thermometer(input logic [4:0] code);
    for (int i = 0; i < 31; i++)
      fine_thermometer[i] = i < code;
  endfunction

  // DECISION SELECT
  control_t now_chosen;
  search_t  search_chosen;
  logic     fail_chosen;

  narix_decision #(.WIDTH($bits(now))) control_decision (
    .late     (late),
    .if_early (now_if_early),
    .if_late  (now_if_late),
    .chosen   (now_chosen)
  );

  narix_decision #(.WIDTH($bits(search))) search_decision (
    .late     (late),
    .if_early (search_if_early),
    .if_late  (search_if_late),
    .chosen   (search_chosen)
  );

  narix_decision fail_decision (
    .late     (late),
    .if_early (fail_if_early),
    .if_late  (fail_if_late),
    .chosen   (fail_chosen)
  );

  // FAIL PARK
  logic fail_clear_n;
  logic fail_park;

  assign fail_clear_n = rst_n && !wake;

  always_ff @(posedge clk_div or negedge fail_clear_n)
    if (!fail_clear_n)
      fail_park <= 1'b0;
    else if (fail_chosen)
      fail_park <= 1'b1;

  assign run = !(standby_park || fail_park);

  // CLOCK GATE ENABLES
  // Tracking moves fine by at most one step, and only a fine code within a step of an end can
  // carry into coarse or block. Every enable comes from registered values and keeps one LSB of
  // margin, because the PD decision arrives about 2 ns before the edge, too late for a gate.
  localparam int FINE_GROUPS = 4;

  logic end_near;
  logic settings_enable, state_enable, coarse_select_enable;

  assign end_near = {1'b0, now.fine} <= {2'b0, track_step}
                 || {1'b0, now.fine} + {2'b0, track_step} >= 6'd31;

  assign settings_enable      = !tracking || ratio_load;
  assign state_enable         = !tracking || end_near || run_near || now.lost_lock;
  assign coarse_select_enable = !tracking || end_near;

  // UNGATED REGISTERS
  always_ff @(posedge clk_div or negedge core_rst_n)
    if (!core_rst_n) begin
      now.fine     <= '0;
      overrun_seen <= 1'b0;
      sel_ready    <= 1'b0;
    end else begin
      now.fine     <= now_chosen.fine;
      overrun_seen <= overrun && now.state != S_RESET;
      sel_ready    <= !sel_ready;
    end

  // SETTINGS
  // Reset codes idle both cells in bypass, so no overrun is made before the first guard.
  logic settings_clk;

  narix_clock_gate settings_gate (
    .clk       (clk_div),
    .enable    (settings_enable),
    .gated_clk (settings_clk)
  );

  always_ff @(posedge settings_clk or negedge core_rst_n)
    if (!core_rst_n) begin
      now.count            <= '0;
      now.invert           <= 1'b0;
      now.bypass           <= 1'b1;
      now.failed           <= 1'b0;
      now.clock_returned   <= 1'b0;
      now.fine_per_coarse  <= RESET_FINE_PER_COARSE;
      now.coarse_per_count <= RESET_COARSE_PER_COUNT;
    end else begin
      now.count            <= now_chosen.count;
      now.invert           <= now_chosen.invert;
      now.bypass           <= now_chosen.bypass;
      now.failed           <= now_chosen.failed;
      now.clock_returned   <= now_chosen.clock_returned;
      now.fine_per_coarse  <= now_chosen.fine_per_coarse;
      now.coarse_per_count <= now_chosen.coarse_per_count;
    end

  // STATE AND COARSE CODE
  logic state_clk;

  narix_clock_gate state_gate (
    .clk       (clk_div),
    .enable    (state_enable),
    .gated_clk (state_clk)
  );

  always_ff @(posedge state_clk or negedge core_rst_n)
    if (!core_rst_n) begin
      now.state          <= S_RESET;
      now.wait_count     <= '0;
      now.codes_valid    <= 1'b0;
      now.lost_lock      <= 1'b0;
      now.coarse         <= '0;
      now.select_turn    <= '0;
      now.select_high    <= '0;
      now.select_settled <= 1'b1;
    end else begin
      now.state          <= now_chosen.state;
      now.wait_count     <= now_chosen.wait_count;
      now.codes_valid    <= now_chosen.codes_valid;
      now.lost_lock      <= now_chosen.lost_lock;
      now.coarse         <= now_chosen.coarse;
      now.select_turn    <= now_chosen.select_turn;
      now.select_high    <= now_chosen.select_high;
      now.select_settled <= now_chosen.select_settled;
    end

  // COARSE SELECTS
  logic coarse_select_clk;

  narix_clock_gate coarse_select_gate (
    .clk       (clk_div),
    .enable    (coarse_select_enable),
    .gated_clk (coarse_select_clk)
  );

  always_ff @(posedge coarse_select_clk or negedge core_rst_n)
    if (!core_rst_n)
      now.coarse_sel <= '0;
    else
      now.coarse_sel <= now_chosen.coarse_sel;

  // FINE SELECTS
  // A group of fine_sel bits is clocked while the fine code is within a step and one LSB of it.
  logic [FINE_GROUPS-1:0] fine_select_enable;

  for (genvar group = 0; group < FINE_GROUPS; group++) begin : fine_select
    localparam int LOW  = 8 * group;
    localparam int HIGH = group == FINE_GROUPS - 1 ? 30 : LOW + 7;

    logic clock;

    assign fine_select_enable[group] = !tracking || end_near
                                    || ({1'b0, now.fine} + {2'b0, track_step} >= 6'(LOW)
                                        && {1'b0, now.fine} <= 6'(HIGH + 1) + {2'b0, track_step});

    narix_clock_gate gate (
      .clk       (clk_div),
      .enable    (fine_select_enable[group]),
      .gated_clk (clock)
    );

    always_ff @(posedge clock or negedge core_rst_n)
      if (!core_rst_n)
        now.fine_sel[HIGH:LOW] <= '0;
      else
        now.fine_sel[HIGH:LOW] <= now_chosen.fine_sel[HIGH:LOW];
  end

  // SEARCH REGISTERS
  // Tracking leaves these alone, so their clock runs only where a search can start or go on.
  logic search_enable;
  logic search_clk;

  assign search_enable = preempt
                      || !(now.state == S_TRACK || now.state == S_PARK || now.state == S_OVERRIDE);

  narix_clock_gate search_gate (
    .clk       (clk_div),
    .enable    (search_enable),
    .gated_clk (search_clk)
  );

  always_ff @(posedge search_clk or negedge core_rst_n)
    if (!core_rst_n)
      search <= '0;
    else
      search <= search_chosen;

endmodule
