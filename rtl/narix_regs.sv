// APB register block of the Narix DLL, clocked by pclk.
module narix_regs (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,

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

  // FROM CLK_DIV
  input  logic        snapshot_valid,
  input  logic [35:0] snapshot,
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

  // SNAPSHOT FIELDS
  logic [3:0]  snap_state;
  logic [16:0] snap_codes;
  logic [11:0] snap_track;
  logic        snap_track_seen;
  logic [1:0]  snap_events;

  assign snap_state      = snapshot[3:0];
  assign snap_codes      = snapshot[20:4];
  assign snap_track      = snapshot[32:21];
  assign snap_track_seen = snapshot[33];
  assign snap_events     = snapshot[35:34];

  // REGISTERS
  logic [16:0] codes;
  logic [3:0]  state;
  logic        lost_lock, cal_fail, overrun;
  logic [1:0]  command_dirty;
  logic        force_dirty, track_dirty;
  logic        failed_before;

  // APB ACCESS
  // A write is taken on the first access cycle. A write to FORCE or TRACK then waits
  // for its acknowledge, but only while clk_div runs, so a stopped clock never hangs the bus.
  logic access, write_taken, write_now, done;
  logic force_pending, track_pending, clock_present, wait_write;

  assign access        = psel && penable;
  assign write_now     = access && pwrite && !write_taken;
  assign done          = access && pready;
  assign force_pending = force_dirty || force_busy;
  assign track_pending = track_dirty || track_busy;
  assign clock_present = clock_alive && !asleep;

  always_comb begin
    wait_write = 1'b0;
    if (access && pwrite && clock_present) begin
      if (paddr == ADDR_FORCE)
        wait_write = !write_taken || force_pending;
      else if (paddr == ADDR_TRACK)
        wait_write = !write_taken || track_pending;
    end
  end

  assign pready = !wait_write;

  // CHANNEL SENDS
  // A command waits for both data channels, so load_track always sees the FORCE written before it.
  assign force_send   = force_dirty && !force_busy;
  assign track_send   = track_dirty && !track_busy;
  assign command_send = |command_dirty && !command_busy && !force_pending && !track_pending;
  assign command      = command_dirty;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      write_taken   <= 1'b0;
      standby       <= 1'b0;
      bypass_mode   <= 1'b0;
      auto_relock   <= 1'b0;
      override      <= 1'b0;
      wake          <= 1'b0;
      force_word    <= RESET_FORCE;
      track_word    <= RESET_TRACK;
      codes         <= RESET_FORCE;
      state         <= '0;
      lost_lock     <= 1'b0;
      cal_fail      <= 1'b0;
      overrun       <= 1'b0;
      command_dirty <= '0;
      force_dirty   <= 1'b0;
      track_dirty   <= 1'b0;
      failed_before <= 1'b0;
    end else begin
      failed_before <= failed;
      write_taken <= write_now ? !done : (done ? 1'b0 : write_taken);
      wake        <= |command_dirty || command_busy || override;

      // channel bookkeeping
      if (command_send)
        command_dirty <= '0;
      if (force_send)
        force_dirty <= 1'b0;
      if (track_send)
        track_dirty <= 1'b0;

      // snapshot from clk_div
      if (snapshot_valid) begin
        state <= snap_state;
        codes <= snap_codes;
        if (!track_pending && snap_track_seen == track_request)
          track_word <= snap_track;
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
            if (pwdata[5] && !(snapshot_valid && snap_events[1]) && !clock_lost_lock)
              lost_lock <= 1'b0;
            if (pwdata[6] && !(failed && !failed_before))
              cal_fail <= 1'b0;
            if (pwdata[7] && !(snapshot_valid && snap_events[0]))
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
  // The core stops clk_div soon after run falls, often before the PARK state has crossed,
  // so the state reads PARK from asleep.
  localparam logic [3:0] STATE_PARK = 4'd6;

  logic [31:0] codes_read, force_read, track_read;
  logic [3:0]  status_state;

  assign status_state = asleep ? STATE_PARK : state;

  assign codes_read = {7'd0, codes[16], 3'd0, codes[15:11], 3'd0, codes[10:6], 2'd0, codes[5:0]};
  assign force_read = {7'd0, force_word[16], 3'd0, force_word[15:11], 3'd0, force_word[10:6],
                       2'd0, force_word[5:0]};
  assign track_read = {18'd0, track_word[11:6], 2'd0, track_word[5:0]};

  always_comb
    case (paddr)
      ADDR_CTRL:   prdata = {28'd0, override, auto_relock, bypass_mode, standby};
      ADDR_STATUS: prdata = {22'd0, clock_alive, asleep, overrun, cal_fail, lost_lock, locked, status_state};
      ADDR_CODES:  prdata = codes_read;
      ADDR_FORCE:  prdata = force_read;
      ADDR_TRACK:  prdata = track_read;
      default:     prdata = '0;
    endcase

endmodule
