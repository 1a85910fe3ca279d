// APB register block of the Narix DLL, on the gated register clock.
module narix_regs (
  input  logic        pclk,              // register clock, gated by clock_enable
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        clock_enable,
  input  logic        link_ready,        // the channels' synchronised reset is released

  // CONTROL
  output logic        standby,
  output logic        bypass_mode,
  output logic        auto_relock,
  output logic        override,
  output logic        wake,              // a command or override waits for clk_div

  // CHANNELS TO CLK_DIV
  output logic        command_send,
  output logic [1:0]  command,           // {load_track, restart}
  input  logic        command_busy,
  output logic        force_send,
  output logic [16:0] force_word,        // {invert, fine, coarse, count}
  input  logic        force_busy,
  output logic        track_send,
  output logic [11:0] track_word,        // {coarse_per_count, fine_per_coarse}
  input  logic        track_busy,
  input  logic        track_request,

  // SNAPSHOT FROM CLK_DIV
  output logic        snapshot_ask,
  input  logic        snapshot_busy,
  input  logic [35:0] snapshot,
  input  logic [35:0] live,              // clk_div word itself, stable while parked

  // LEVELS ON PCLK
  input  logic        locked,            // synchronised
  input  logic        asleep,            // synchronised
  input  logic        failed,            // synchronised, parked by a failed search
  input  logic        clock_alive,
  input  logic        clock_lost_lock
);

  // ADDRESS MAP
  localparam logic [4:0] ADDR_CTRL   = 5'h00;
  localparam logic [4:0] ADDR_STATUS = 5'h04;
  localparam logic [4:0] ADDR_CODES  = 5'h08;
  localparam logic [4:0] ADDR_FORCE  = 5'h0C;
  localparam logic [4:0] ADDR_TRACK  = 5'h10;

  localparam logic [16:0] RESET_FORCE = 17'h00002;            // count 2, the guard
  localparam logic [11:0] RESET_TRACK = {6'd7, 6'd13};
  localparam logic [3:0]  STATE_PARK  = 4'd6;

  // SNAPSHOT FIELDS
  // While the sequencer is parked its own registers cannot change before this block
  // releases it, so they are read in place of the snapshot. Events are taken from the
  // snapshot alone, once for each request.
  logic        parked;
  logic [35:0] view;
  logic [3:0]  snap_state;
  logic [16:0] snap_codes;
  logic [11:0] snap_track;
  logic        snap_track_seen;
  logic [1:0]  snap_events;              // {lost_lock, overrun}

  assign view            = parked ? live : snapshot;
  assign snap_state      = view[3:0];
  assign snap_codes      = view[20:4];
  assign snap_track      = view[32:21];
  assign snap_track_seen = view[33];
  assign snap_events     = snapshot[35:34];

  // REGISTERS
  logic       lost_lock, cal_fail, overrun;
  logic [1:0] command_dirty;
  logic       force_dirty, track_dirty;
  logic       failed_before;
  logic       fresh;                     // a requested snapshot whose events are not yet taken
  logic       asked;                     // this read has asked for its snapshot
  logic       wake_next;

  // APB ACCESS
  // A write is taken on the first access cycle. A write to FORCE or TRACK then waits
  // for its acknowledge, but only while clk_div runs, so a stopped clock never hangs the bus.
  logic access, write_taken, write_now, done;
  logic force_pending, track_pending, clock_present, wait_write, wait_read, snapshot_read, fold;

  assign access        = psel && penable;
  assign write_now     = access && pwrite && !write_taken;
  assign done          = access && pready;
  assign force_pending = force_dirty || force_busy;
  assign track_pending = track_dirty || track_busy;
  assign clock_present = clock_alive && !asleep;
  assign snapshot_read = !pwrite && (paddr == ADDR_STATUS || paddr == ADDR_CODES || paddr == ADDR_TRACK);

  always_comb begin
    wait_write = 1'b0;
    if (access && pwrite && clock_present) begin
      if (paddr == ADDR_FORCE)
        wait_write = !write_taken || force_pending;
      else if (paddr == ADDR_TRACK)
        wait_write = !write_taken || track_pending;
    end
  end

  // A read of STATUS, CODES or TRACK asks clk_div for a snapshot, normally at the end of its
  // setup cycle, and waits for it. The wait ends when the monitor drops clock_alive, and the
  // read then returns the held snapshot, which cannot change until clock_alive is back. A
  // parked sequencer is read in place and never waits.
  assign snapshot_ask = psel && snapshot_read && !asked && clock_present && !snapshot_busy;
  assign wait_read    = access && snapshot_read && !parked
                     && ((!asked && clock_present) || (snapshot_busy && clock_alive));
  assign fold         = fresh && !snapshot_busy;

  // prdata leaves a flop, so a read ends one cycle after it stops waiting. The read mux
  // then has a whole pclk cycle, and the bus sees only the flop and the output buffer.
  logic read_ready;

  assign pready = pwrite ? !wait_write : read_ready;

  // CHANNEL SENDS
  // A command waits for both data channels, so load_track always sees the FORCE written before it.
  // A send also waits while the channels are held in reset, so a word written then is not lost.
  assign force_send   = force_dirty && !force_busy && link_ready;
  assign track_send   = track_dirty && !track_busy && link_ready;
  assign command_send = |command_dirty && !command_busy && !force_pending && !track_pending && link_ready;
  assign command      = command_dirty;
  assign wake_next    = |command_dirty || command_busy || override;
  assign parked       = asleep && (standby || (failed && !wake_next));

  // CLOCK ENABLE
  // Open for a transfer, for a channel in flight while clk_div runs, and for one edge of
  // any pending step. A channel that waits on a stopped clk_div keeps the clock closed.
  assign clock_enable = psel
                     || ((command_busy || force_busy || track_busy || snapshot_busy) && clock_alive)
                     || command_send || force_send || track_send || fold
                     || failed != failed_before || clock_lost_lock || wake != wake_next;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      write_taken   <= 1'b0;
      asked         <= 1'b0;
      standby       <= 1'b0;
      bypass_mode   <= 1'b0;
      auto_relock   <= 1'b0;
      override      <= 1'b0;
      wake          <= 1'b0;
      force_word    <= RESET_FORCE;
      track_word    <= RESET_TRACK;
      lost_lock     <= 1'b0;
      cal_fail      <= 1'b0;
      overrun       <= 1'b0;
      command_dirty <= '0;
      force_dirty   <= 1'b0;
      track_dirty   <= 1'b0;
      failed_before <= 1'b0;
      fresh         <= 1'b0;
    end else begin
      failed_before <= failed;
      write_taken   <= write_now ? !done : (done ? 1'b0 : write_taken);
      asked         <= done ? 1'b0 : (asked || snapshot_ask);
      wake          <= wake_next;

      // channel bookkeeping
      if (command_send)
        command_dirty <= '0;
      if (force_send)
        force_dirty <= 1'b0;
      if (track_send)
        track_dirty <= 1'b0;

      // events of each snapshot, taken once
      if (snapshot_ask)
        fresh <= 1'b1;
      else if (fold)
        fresh <= 1'b0;
      if (fold) begin
        lost_lock <= lost_lock || snap_events[1];
        overrun   <= overrun   || snap_events[0];
      end
      if (clock_lost_lock)
        lost_lock <= 1'b1;
      if (failed && !failed_before)
        cal_fail <= 1'b1;

      // writes
      if (write_now) begin
        case (paddr)
          ADDR_CTRL: begin
            {override, auto_relock, bypass_mode, standby} <= pwdata[3:0];
            command_dirty <= (command_send ? 2'b00 : command_dirty) | {pwdata[4], pwdata[5]};
          end
          ADDR_STATUS: begin
            if (pwdata[5] && !(fold && snap_events[1]) && !clock_lost_lock)
              lost_lock <= 1'b0;
            if (pwdata[6] && !(failed && !failed_before))
              cal_fail <= 1'b0;
            if (pwdata[7] && !(fold && snap_events[0]))
              overrun <= 1'b0;
          end
          ADDR_FORCE: begin
            force_word  <= {pwdata[24], pwdata[20:16], pwdata[12:8], pwdata[5:0]};
            force_dirty <= 1'b1;
          end
          ADDR_TRACK: begin
            track_word  <= {pwdata[13:8], pwdata[5:0]};
            track_dirty <= 1'b1;
          end
          default: ;
        endcase
      end
    end

  // READ BACK
  // The core stops clk_div soon after run falls, often before the PARK state is captured,
  // so the state reads PARK from asleep. TRACK reads the written word until a snapshot
  // taken after that write reached clk_div.
  logic [31:0] codes_read, force_read, track_read;
  logic [3:0]  status_state;
  logic        lost_lock_read, overrun_read;
  logic [11:0] track_value;

  assign status_state   = asleep ? STATE_PARK : snap_state;
  assign lost_lock_read = lost_lock || (fold && snap_events[1]);
  assign overrun_read   = overrun || (fold && snap_events[0]);
  assign track_value    = track_pending || snap_track_seen != track_request ? track_word : snap_track;

  assign codes_read = {7'd0, snap_codes[16], 3'd0, snap_codes[15:11], 3'd0, snap_codes[10:6], 2'd0,
                       snap_codes[5:0]};
  assign force_read = {7'd0, force_word[16], 3'd0, force_word[15:11], 3'd0, force_word[10:6],
                       2'd0, force_word[5:0]};
  assign track_read = {18'd0, track_value[11:6], 2'd0, track_value[5:0]};

  logic [31:0] read_word;

  always_comb
    case (paddr)
      ADDR_CTRL:   read_word = {28'd0, override, auto_relock, bypass_mode, standby};
      ADDR_STATUS: read_word = {22'd0, clock_alive, asleep, overrun_read, cal_fail, lost_lock_read, locked,
                                status_state};
      ADDR_CODES:  read_word = codes_read;
      ADDR_FORCE:  read_word = force_read;
      ADDR_TRACK:  read_word = track_read;
      default:     read_word = '0;
    endcase

  // READ DATA REGISTER
  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      prdata     <= '0;
      read_ready <= 1'b0;
    end else begin
      read_ready <= access && !pwrite && !wait_read && !read_ready;
      if (psel && !pwrite && !read_ready)
        prdata <= read_word;
    end

endmodule
