// Controller of the Narix deskew DLL, clocked by clk_div.
module narix_ctrl (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        pd_late,
  input  logic        overrun,
  input  logic        bypass_mode,
  input  logic        load_track,
  input  logic [5:0]  force_count,
  input  logic [4:0]  force_coarse,
  input  logic [4:0]  force_fine,
  input  logic        force_invert,
  input  logic [5:0]  fine_per_coarse,
  input  logic [5:0]  coarse_per_count,
  output logic        run,
  output logic [5:0]  count,
  output logic        invert,
  output logic        bypass,
  output logic [31:0] coarse_sel,
  output logic [30:0] fine_sel,
  output logic        locked,
  output logic        lost_lock,
  output logic [4:0]  coarse,
  output logic [4:0]  fine
);

  localparam logic [5:0] RESET_COUNT  = 6'd2;
  localparam logic [4:0] RESET_COARSE = 5'd0;
  localparam logic [4:0] RESET_FINE   = 5'd0;

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       core_rst_n;

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n)
      reset_pipe <= 2'b00;
    else
      reset_pipe <= {reset_pipe[0], 1'b1};

  assign core_rst_n = reset_pipe[1];

  // OVERRUN SYNCHRONISER
  logic [1:0] overrun_pipe;

  always_ff @(posedge clk_div or negedge core_rst_n)
    if (!core_rst_n)
      overrun_pipe <= 2'b00;
    else
      overrun_pipe <= {overrun_pipe[0], overrun};

  // STATE
  typedef enum logic [2:0] {
    STATE_TRACK = 3'd5
  } state_t;

  state_t state;

  always_ff @(posedge clk_div or negedge core_rst_n)
    if (!core_rst_n)
      state <= STATE_TRACK;
    else
      state <= STATE_TRACK;

  // DECISION
  // An overrun means a cell ran past half a period, so it is taken as too much delay.
  logic late;
  logic tracking;

  assign late     = pd_late && !overrun_pipe[1];
  assign tracking = state == STATE_TRACK && !load_track;

  // TRACKING FILTER
  logic [5:0]        track_count;
  logic [4:0]        track_coarse;
  logic [4:0]        track_fine;
  logic              moved;
  logic              blocked;
  logic signed [4:0] delta;

  narix_track track (
    .clk              (clk_div),
    .rst_n            (core_rst_n),
    .restart          (load_track),
    .update           (tracking),
    .late             (late),
    .bypass           (bypass_mode),
    .fine_per_coarse  (fine_per_coarse),
    .coarse_per_count (coarse_per_count),
    .count            (count),
    .coarse           (coarse),
    .fine             (fine),
    .count_next       (track_count),
    .coarse_next      (track_coarse),
    .fine_next        (track_fine),
    .moved            (moved),
    .blocked          (blocked),
    .delta            (delta)
  );

  // LOCK DETECT
  narix_lock lock (
    .clk       (clk_div),
    .rst_n     (core_rst_n),
    .restart   (load_track),
    .update    (tracking),
    .late      (late),
    .blocked   (blocked),
    .delta     (delta),
    .locked    (locked),
    .lost_lock (lost_lock)
  );

  // CODE REGISTERS
  // The thermometer selects are registered beside the binary codes, so every line
  // and the count change together at the clk_div edge, also across a carry.
  logic [5:0] count_next;
  logic [4:0] coarse_next;
  logic [4:0] fine_next;

  always_comb begin
    if (load_track) begin
      count_next  = force_count;
      coarse_next = force_coarse;
      fine_next   = force_fine;
    end else begin
      count_next  = track_count;
      coarse_next = track_coarse;
      fine_next   = track_fine;
    end
    if (bypass_mode)
      count_next = 6'd0;
  end

  always_ff @(posedge clk_div or negedge core_rst_n) begin
    if (!core_rst_n) begin
      count      <= RESET_COUNT;
      coarse     <= RESET_COARSE;
      fine       <= RESET_FINE;
      invert     <= 1'b0;
      bypass     <= 1'b0;
      coarse_sel <= thermometer(RESET_COARSE);
      fine_sel   <= fine_line(RESET_FINE);
    end else begin
      count      <= count_next;
      coarse     <= coarse_next;
      fine       <= fine_next;
      coarse_sel <= thermometer(coarse_next);
      fine_sel   <= fine_line(fine_next);
      bypass     <= bypass_mode;
      if (load_track)
        invert <= force_invert;
    end
  end

  // RUN
  // run is set by reset, not after it, because run low stops clk_div and the
  // reset release could then never be clocked through the synchroniser.
  always_ff @(posedge clk_div or negedge core_rst_n)
    if (!core_rst_n)
      run <= 1'b1;
    else
      run <= 1'b1;

  // THERMOMETER DECODE
  function automatic logic [31:0] thermometer(input logic [4:0] code);
    thermometer = (32'd1 << code) - 32'd1;
  endfunction

  function automatic logic [30:0] fine_line(input logic [4:0] code);
    logic [31:0] word;
    word      = thermometer(code);
    fine_line = word[30:0];
  endfunction

endmodule
