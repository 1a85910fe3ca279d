// Lock and loss-of-lock detect on the tracking updates of the Narix DLL.
module narix_lock (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              restart,
  input  logic              update,
  input  logic              late,
  input  logic              blocked,
  input  logic signed [4:0] delta,
  output logic              locked,
  output logic              run_away           // this update makes 32 or more one way
);

  localparam int WINDOW_LSB     = 4;
  localparam int WINDOW_UPDATES = 8;
  localparam int RUN_LIMIT      = 32;

  // UPDATE HISTORY
  // The last moves are kept instead of the codes, so the total delay code (a triple
  // product) is never formed. Positions are taken relative to the newest code.
  logic signed [4:0] delta_history [WINDOW_UPDATES-1];
  logic [WINDOW_UPDATES-2:0] late_history;
  logic [3:0]                valid_updates;    // since restart or block, saturating

  logic signed [7:0] position [WINDOW_UPDATES];
  logic signed [7:0] lowest, highest;
  logic              window_held;
  logic              both_decisions;

  always_comb begin
    position[0] = '0;
    position[1] = -delta;
    for (int i = 2; i < WINDOW_UPDATES; i++)
      position[i] = position[i-1] - delta_history[i-2];

    lowest  = position[0];
    highest = position[0];
    for (int i = 1; i < WINDOW_UPDATES; i++) begin
      if (position[i] < lowest)  lowest  = position[i];
      if (position[i] > highest) highest = position[i];
    end

    both_decisions = (late || |late_history) && (!late || !(&late_history));
    window_held    = valid_updates >= WINDOW_UPDATES - 1
                  && highest - lowest <= WINDOW_LSB
                  && both_decisions;
  end

  // DIRECTION RUN
  logic [5:0] same_run;
  logic       last_late;
  logic [5:0] run_next;

  assign run_next = (same_run != 0 && late == last_late)
                  ? (same_run == RUN_LIMIT ? same_run : same_run + 6'd1)
                  : 6'd1;
  assign run_away = run_next == RUN_LIMIT;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < WINDOW_UPDATES - 1; i++)
        delta_history[i] <= '0;
      late_history  <= '0;
      valid_updates <= '0;
      same_run      <= '0;
      last_late     <= 1'b0;
      locked        <= 1'b0;
    end else if (restart) begin
      valid_updates <= '0;
      same_run      <= '0;
      locked        <= 1'b0;
    end else if (update) begin
      same_run  <= run_next;
      last_late <= late;

      // history
      delta_history[0] <= delta;
      for (int i = 1; i < WINDOW_UPDATES - 1; i++)
        delta_history[i] <= delta_history[i-1];
      late_history <= {late_history[WINDOW_UPDATES-3:0], late};
      if (blocked)
        valid_updates <= '0;
      else if (valid_updates != WINDOW_UPDATES)
        valid_updates <= valid_updates + 4'd1;

      // lock flags
      if (blocked || run_away)
        locked <= 1'b0;
      else if (window_held)
        locked <= 1'b1;
    end
  end

endmodule
