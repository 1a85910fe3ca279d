// Status snapshot of the clk_div side, gathered for the crossing to pclk.
module narix_report (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  state,
  input  logic [5:0]  count,
  input  logic [4:0]  coarse,
  input  logic [4:0]  fine,
  input  logic        invert,
  input  logic [5:0]  fine_per_coarse,
  input  logic [5:0]  coarse_per_count,
  input  logic        track_seen,        // TRACK write level last taken on clk_div
  input  logic        lost_lock,
  input  logic        overrun,
  input  logic        busy,
  output logic        send,
  output logic [35:0] snapshot
);

  // EVENTS SINCE THE LAST SNAPSHOT
  logic [1:0] events;
  logic [1:0] pending;

  assign events = pending | {lost_lock, overrun};
  assign send   = !busy;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      pending <= '0;
    else
      pending <= send ? 2'b00 : events;

  assign snapshot = {events, track_seen, coarse_per_count, fine_per_coarse,
                     invert, fine, coarse, count, state};

endmodule
