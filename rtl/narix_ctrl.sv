// Controller of the Narix deskew DLL: sequencer on clk_div, register block on pclk.
module narix_ctrl (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        pd_late,
  input  logic        overrun,
  output logic        run,
  output logic [5:0]  count,
  output logic        invert,
  output logic        bypass,
  output logic [31:0] coarse_sel,
  output logic [30:0] fine_sel,
  output logic        sel_ready,            // toggles with each select word
  output logic        locked,
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready
);

  // LINK RESET
  // Both ends of every crossing and the clock monitor share rst_n, which reaches pclk
  // through a reset synchroniser. A reset of presetn alone then leaves no toggle out of
  // step with its clk_div end.
  logic link_rst_n;

  narix_sync link_reset (.clk(pclk), .rst_n(rst_n), .in(1'b1), .out(link_rst_n));

  // REGISTER CLOCK
  logic register_clock, register_enable;

  narix_clock_gate register_gate (.clk(pclk), .enable(register_enable), .gated_clk(register_clock));

  // REGISTER BLOCK
  logic        standby, bypass_request, auto_relock_request, override_request, wake;
  logic        command_send, command_busy, force_send, force_busy;
  logic        track_send, track_busy, track_request;
  logic [1:0]  command_word;
  logic [16:0] force_word;
  logic [11:0] track_word;
  logic        snapshot_ask, snapshot_busy;
  logic [35:0] snapshot, live_word;
  logic        locked_seen, asleep_seen, failed_seen;
  logic        clock_alive, clock_lost, clock_lost_lock;
  logic        cal_fail;

  narix_regs regs (
    .pclk            (register_clock),
    .presetn         (presetn),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .pready          (pready),
    .clock_enable    (register_enable),
    .link_ready      (link_rst_n),
    .standby         (standby),
    .bypass_mode     (bypass_request),
    .auto_relock     (auto_relock_request),
    .override        (override_request),
    .wake            (wake),
    .command_send    (command_send),
    .command         (command_word),
    .command_busy    (command_busy),
    .force_send      (force_send),
    .force_word      (force_word),
    .force_busy      (force_busy),
    .track_send      (track_send),
    .track_word      (track_word),
    .track_busy      (track_busy),
    .track_request   (track_request),
    .snapshot_ask    (snapshot_ask),
    .snapshot_busy   (snapshot_busy),
    .snapshot        (snapshot),
    .live            (live_word),
    .locked          (locked_seen),
    .asleep          (asleep_seen),
    .failed          (failed_seen),
    .clock_alive     (clock_alive),
    .clock_lost_lock (clock_lost_lock)
  );

  // UNGATED PCLK
  narix_sync #(.WIDTH(3)) status_sync (
    .clk   (pclk),
    .rst_n (presetn),
    .in    ({locked, !run, cal_fail}),
    .out   ({locked_seen, asleep_seen, failed_seen})
  );

  narix_clock_monitor monitor (
    .pclk        (pclk),
    .pclk_rst_n  (link_rst_n),
    .clk_div     (clk_div),
    .rst_n       (rst_n),
    .standby     (standby),
    .asleep      (asleep_seen),
    .locked      (locked_seen),
    .clock_alive (clock_alive),
    .clock_lost  (clock_lost),
    .lost_lock   (clock_lost_lock)
  );

  // CROSSINGS TO CLK_DIV
  logic        bypass_mode, auto_relock, override;
  logic        command_valid;
  logic [1:0]  command;
  logic [16:0] force_codes;
  logic        track_valid, track_seen;
  logic [11:0] track_ratios;

  narix_sync #(.WIDTH(3)) mode_sync (
    .clk   (clk_div),
    .rst_n (rst_n),
    .in    ({bypass_request, auto_relock_request, override_request}),
    .out   ({bypass_mode, auto_relock, override})
  );

  // The sequencer takes a command and the ratios at the edge of arrival, straight from
  // the source hold. FORCE is read at every edge of override, so it keeps its register.
  narix_handshake #(.WIDTH(2), .DATA_REGISTER(1'b0)) command_channel (
    .src_clk   (register_clock),
    .src_rst_n (link_rst_n),
    .send      (command_send),
    .send_data (command_word),
    .busy      (command_busy),
    .request   (),
    .dst_clk   (clk_div),
    .dst_rst_n (rst_n),
    .data      (command),
    .valid     (command_valid),
    .seen      ()
  );

  narix_handshake #(.WIDTH(17), .RESET(17'h00002)) force_channel (
    .src_clk   (register_clock),
    .src_rst_n (link_rst_n),
    .send      (force_send),
    .send_data (force_word),
    .busy      (force_busy),
    .request   (),
    .dst_clk   (clk_div),
    .dst_rst_n (rst_n),
    .data      (force_codes),
    .valid     (),
    .seen      ()
  );

  narix_handshake #(.WIDTH(12), .RESET({6'd7, 6'd13}), .DATA_REGISTER(1'b0)) track_channel (
    .src_clk   (register_clock),
    .src_rst_n (link_rst_n),
    .send      (track_send),
    .send_data (track_word),
    .busy      (track_busy),
    .request   (track_request),
    .dst_clk   (clk_div),
    .dst_rst_n (rst_n),
    .data      (track_ratios),
    .valid     (track_valid),
    .seen      (track_seen)
  );

  // SEQUENCER
  logic [3:0] state;
  logic [4:0] coarse, fine;
  logic [5:0] fine_per_coarse, coarse_per_count;
  logic       lost_lock, overrun_seen;

  narix_seq seq (
    .clk_div                (clk_div),
    .rst_n                  (rst_n),
    .standby                (standby),
    .clock_ok               (!clock_lost),
    .wake                   (wake),
    .pd_late                (pd_late),
    .overrun                (overrun),
    .bypass_mode            (bypass_mode),
    .auto_relock            (auto_relock),
    .override               (override),
    .restart                (command_valid && command[0]),
    .load_track             (command_valid && command[1]),
    .force_count            (force_codes[5:0]),
    .force_coarse           (force_codes[10:6]),
    .force_fine             (force_codes[15:11]),
    .force_invert           (force_codes[16]),
    .ratio_load             (track_valid),
    .ratio_fine_per_coarse  (track_ratios[5:0]),
    .ratio_coarse_per_count (track_ratios[11:6]),
    .run                    (run),
    .count                  (count),
    .invert                 (invert),
    .bypass                 (bypass),
    .coarse_sel             (coarse_sel),
    .fine_sel               (fine_sel),
    .sel_ready              (sel_ready),
    .locked                 (locked),
    .state                  (state),
    .coarse                 (coarse),
    .fine                   (fine),
    .fine_per_coarse        (fine_per_coarse),
    .coarse_per_count       (coarse_per_count),
    .lost_lock              (lost_lock),
    .cal_fail               (cal_fail),
    .overrun_seen           (overrun_seen)
  );

  // SNAPSHOT TO PCLK
  narix_report report (
    .pclk             (register_clock),
    .pclk_rst_n       (link_rst_n),
    .ask              (snapshot_ask),
    .busy             (snapshot_busy),
    .clk_div          (clk_div),
    .rst_n            (rst_n),
    .clock_alive      (clock_alive),
    .state            (state),
    .count            (count),
    .coarse           (coarse),
    .fine             (fine),
    .invert           (invert),
    .fine_per_coarse  (fine_per_coarse),
    .coarse_per_count (coarse_per_count),
    .track_seen       (track_seen),
    .lost_lock        (lost_lock),
    .overrun          (overrun_seen),
    .snapshot         (snapshot),
    .live             (live_word)
  );

endmodule
