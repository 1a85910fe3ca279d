// Lock and loss-of-lock detect on the tracking updates of the Narix DLL.
module narix_lock (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            restart,
  input  logic            update,
  input  logic            late,
  input  logic [1:0][4:0] delta,               // signed LSB of the move, indexed by the decision
  input  logic [1:0]      blocked,
  output logic            locked,
  output logic [1:0]      run_away,            // this update makes 32 or more one way
  output logic            run_near             // the next update can run away, registered
);

  localparam int WINDOW_LSB     = 4;
  localparam int WINDOW_UPDATES = 8;
  localparam int RUN_LIMIT      = 32;

  // Positions of the codes before the present one, relative to it, in LSB. A position
  // further than the window is kept as FAR and stays so, because the window can no
  // longer hold while it is in the history.
  localparam logic signed [3:0] FAR = 4'sb1000;

  // UPDATE HISTORY
  logic [WINDOW_UPDATES-2:0][3:0] position;    // signed, newest first
  logic [WINDOW_UPDATES-1:0]      late_history;
  logic [3:0]                     valid_updates; // since restart or block, saturating

  // WINDOW
  // Decided from the registered history, one update after the last code of the window.
  logic signed [3:0] rank_high [WINDOW_UPDATES];
  logic signed [3:0] rank_low  [WINDOW_UPDATES];
  logic signed [3:0] pair_high [4];
  logic signed [3:0] pair_low  [4];
  logic signed [3:0] quad_high [2];
  logic signed [3:0] quad_low  [2];
  logic signed [3:0] highest, lowest;
  logic              far;
  logic              window_held;

  always_comb begin
    far = 1'b0;
    for (int i = 0; i < WINDOW_UPDATES - 1; i++)
      if ($signed(position[i]) == FAR)
        far = 1'b1;

    rank_high[0] = '0;
    rank_low[0]  = '0;
    for (int i = 1; i < WINDOW_UPDATES; i++) begin
      rank_high[i] = $signed(position[i-1]);
      rank_low[i]  = $signed(position[i-1]);
    end

    // min and max tree, 8 to 1 in three ranks
    for (int i = 0; i < 4; i++) begin
      pair_high[i] = higher(rank_high[2*i], rank_high[2*i+1]);
      pair_low[i]  = lower(rank_low[2*i], rank_low[2*i+1]);
    end
    for (int i = 0; i < 2; i++) begin
      quad_high[i] = higher(pair_high[2*i], pair_high[2*i+1]);
      quad_low[i]  = lower(pair_low[2*i], pair_low[2*i+1]);
    end
    highest = higher(quad_high[0], quad_high[1]);
    lowest  = lower(quad_low[0], quad_low[1]);

    window_held = valid_updates >= WINDOW_UPDATES && !far
               && highest - lowest <= WINDOW_LSB
               && |late_history && !(&late_history);
  end

  // DIRECTION RUN
  logic [5:0] same_run;
  logic       last_late;

  assign run_near = same_run >= RUN_LIMIT - 1;

  // CANDIDATES
  // Every register's next value for both decisions, so late only selects at the flops. The
  // block uses always @*, because Icarus reports every constant select read in always_comb.
  localparam int STATE_BITS = 4 * (WINDOW_UPDATES - 1) + WINDOW_UPDATES + 4 + 6 + 1 + 1;

  logic [STATE_BITS-1:0]  held;
  logic [1:0][STATE_BITS-1:0] next;
  logic [STATE_BITS-1:0]  chosen;

  assign held = {position, late_history, valid_updates, same_run, last_late, locked};

  for (genvar decision = 0; decision < 2; decision++) begin : candidate
    logic [4*(WINDOW_UPDATES-1)-1:0] position_next;
    logic [5:0]                     same_run_next;
    logic [3:0]                     valid_next;
    logic                           locked_next;

    // A blocked update clears valid_updates, and every position is replaced before the window
    // counts again, so the positions move by the step whether or not the update is blocked.
    always @* begin
      // the code left behind, then the older ones, all seen from the new code
      position_next[3:0] = shift(4'sd0, $signed(delta[decision]));
      for (int i = 1; i < WINDOW_UPDATES - 1; i++)
        position_next[4*i +: 4] = shift($signed(position[i-1]), $signed(delta[decision]));

      same_run_next = same_run != 0 && (decision != 0) == last_late
                    ? (same_run == RUN_LIMIT ? same_run : same_run + 6'd1)
                    : 6'd1;
      run_away[decision] = same_run_next == RUN_LIMIT;

      valid_next = blocked[decision]               ? 4'd0
                 : valid_updates == WINDOW_UPDATES ? valid_updates
                                                   : valid_updates + 4'd1;

      if (blocked[decision] || run_away[decision])
        locked_next = 1'b0;
      else if (window_held)
        locked_next = 1'b1;
      else
        locked_next = locked;

      if (restart)
        next[decision] = {position, late_history, 4'd0, 6'd0, last_late, 1'b0};
      else if (update)
        next[decision] = {position_next, late_history[WINDOW_UPDATES-2:0], decision != 0,
                          valid_next, same_run_next, decision != 0, locked_next};
      else
        next[decision] = held;
    end
  end

  function automatic logic signed [3:0] higher(input logic signed [3:0] a, input logic signed [3:0] b);
    higher = a > b ? a : b;
  endfunction

  function automatic logic signed [3:0] lower(input logic signed [3:0] a, input logic signed [3:0] b);
    lower = a < b ? a : b;
  endfunction

  function automatic logic signed [3:0] shift(input logic signed [3:0] from, input logic signed [4:0] delta);
    logic signed [5:0] moved_position;
    moved_position = from - delta;
    if (from == FAR || moved_position > WINDOW_LSB || moved_position < -WINDOW_LSB)
      shift = FAR;
    else
      shift = moved_position[3:0];
  endfunction

  // REGISTERS
  narix_decision #(.WIDTH(STATE_BITS)) decision (
    .late     (late),
    .if_early (next[0]),
    .if_late  (next[1]),
    .chosen   (chosen)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      {position, late_history, valid_updates, same_run, last_late, locked} <= '0;
    else
      {position, late_history, valid_updates, same_run, last_late, locked} <= chosen;

endmodule
