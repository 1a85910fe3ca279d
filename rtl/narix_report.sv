// Status snapshot of the clk_div side, taken when the register block asks for one.
module narix_report (
  // PCLK SIDE
  input  logic        pclk,               // register clock
  input  logic        pclk_rst_n,         // synchronised rst_n
  input  logic        ask,                // taken only while not busy
  output logic        busy,

  // CLK_DIV SIDE
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        clock_alive,        // asynchronous, from the clock monitor
  input  logic [3:0]  state,
  input  logic [5:0]  count,
  input  logic [4:0]  coarse,
  input  logic [4:0]  fine,
  input  logic        invert,
  input  logic [5:0]  fine_per_coarse,
  input  logic [5:0]  coarse_per_count,
  input  logic        track_seen,         // TRACK write level last taken on clk_div
  input  logic        lost_lock,
  input  logic        overrun,
  output logic [35:0] snapshot,           // read on pclk while not busy
  output logic [35:0] live                // read on pclk while the sequencer is parked
);

  localparam logic [35:0] RESET = {2'b00, 1'b0, 6'd7, 6'd13, 1'b0, 5'd0, 5'd0, 6'd2, 4'd0};

  // REQUEST ON PCLK
  logic       request;
  logic [1:0] ack_pipe;
  logic       seen;

  assign busy = request != ack_pipe[1];

  always_ff @(posedge pclk or negedge pclk_rst_n)
    if (!pclk_rst_n) begin
      request  <= 1'b0;
      ack_pipe <= 2'b00;
    end else begin
      ack_pipe <= {ack_pipe[0], seen};
      if (ask && !busy)
        request <= !request;
    end

  // CAPTURE ON CLK_DIV
  // pclk also reads the held snapshot while a request waits on a stopped clk_div. The capture
  // is therefore held off from the moment the monitor drops clock_alive until two clk_div
  // edges after it rises again, and by then pclk waits for the request instead.
  logic       allow_clear_n;
  logic [1:0] allow_pipe;
  logic [1:0] request_pipe;
  logic       take;
  logic [1:0] pending;
  logic [1:0] events;

  assign allow_clear_n = rst_n && clock_alive;
  assign take          = request_pipe[1] != seen && allow_pipe[1];
  assign events        = pending | {lost_lock, overrun};

  always_ff @(posedge clk_div or negedge allow_clear_n)
    if (!allow_clear_n)
      allow_pipe <= 2'b00;
    else
      allow_pipe <= {allow_pipe[0], 1'b1};

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      request_pipe <= 2'b00;
      seen         <= 1'b0;
      pending      <= 2'b00;
    end else begin
      request_pipe <= {request_pipe[0], request};
      pending      <= take ? 2'b00 : events;
      if (take)
        seen <= request_pipe[1];
    end

  // SNAPSHOT REGISTER
  logic snapshot_clock;

  assign live = {events, track_seen, coarse_per_count, fine_per_coarse, invert, fine, coarse, count, state};

  narix_clock_gate snapshot_gate (.clk(clk_div), .enable(take), .gated_clk(snapshot_clock));

  always_ff @(posedge snapshot_clock or negedge rst_n)
    if (!rst_n)
      snapshot <= RESET;
    else
      snapshot <= live;

endmodule
