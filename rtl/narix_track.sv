// Tracking filter of the Narix DLL: one signed fine step per clk_div update, never into count.
module narix_track (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              restart,           // forget the step history
  input  logic              update,
  input  logic              late,              // 1 adds delay
  input  logic [5:0]        fine_per_coarse,
  input  logic [4:0]        coarse,
  input  logic [4:0]        fine,
  output logic [4:0]        coarse_next,
  output logic [4:0]        fine_next,
  output logic              moved,
  output logic              blocked,
  output logic signed [4:0] delta              // LSB moved by this update
);

  localparam int FINE_MAX   = 31;
  localparam int COARSE_MAX = 31;

  // STEP STATE
  logic [1:0] step_log;                        // step is 1 << step_log
  logic [1:0] move_run;                        // moves taken at this step
  logic       last_late;
  logic       have_last;

  logic       reversal;
  logic [3:0] step;

  assign reversal = !have_last || (late != last_late);
  assign step     = reversal ? 4'd1 : (4'd1 << step_log);

  // CANDIDATE CODES
  logic signed [7:0] fine_sum, fine_carry, coarse_sum;
  logic              fine_fits, fine_carry_fits, coarse_fits;

  always_comb begin
    fine_sum   = late ? $signed({3'b0, fine}) + $signed({4'b0, step})
                      : $signed({3'b0, fine}) - $signed({4'b0, step});
    fine_carry = late ? fine_sum - $signed({2'b0, fine_per_coarse})
                      : fine_sum + $signed({2'b0, fine_per_coarse});
    coarse_sum = late ? $signed({3'b0, coarse}) + 8'sd1
                      : $signed({3'b0, coarse}) - 8'sd1;

    fine_fits       = fine_sum >= 0 && fine_sum <= FINE_MAX;
    fine_carry_fits = fine_carry >= 0 && fine_carry <= FINE_MAX;
    coarse_fits     = coarse_sum >= 0 && coarse_sum <= COARSE_MAX;
  end

  // NEXT CODES
  logic [4:0] fine_plain, fine_reload, coarse_moved;

  assign fine_plain   = fine_sum[4:0];
  assign fine_reload  = fine_carry[4:0];
  assign coarse_moved = coarse_sum[4:0];

  // A coarse end blocks the update. Count is left to the search, because a count
  // carry under running edges moves some of them by a whole ring period.
  always_comb begin
    coarse_next = coarse;
    fine_next   = fine;
    blocked     = 1'b0;

    if (update) begin
      if (fine_fits) begin
        fine_next = fine_plain;
      end else if (fine_carry_fits && coarse_fits) begin
        fine_next   = fine_reload;
        coarse_next = coarse_moved;
      end else begin
        blocked = 1'b1;
      end
    end

    moved = update && !blocked;
    delta = !moved ? 5'sd0
          : late   ? $signed({1'b0, step})
                   : -$signed({1'b0, step});
  end

  // STEP CONTROL
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_log  <= 2'd0;
      move_run  <= 2'd0;
      last_late <= 1'b0;
      have_last <= 1'b0;
    end else if (restart || (update && blocked)) begin
      step_log  <= 2'd0;
      move_run  <= 2'd0;
      have_last <= 1'b0;
    end else if (moved) begin
      last_late <= late;
      have_last <= 1'b1;
      if (reversal) begin
        step_log <= 2'd0;
        move_run <= 2'd1;
      end else if (move_run == 2'd3) begin
        move_run <= 2'd0;
        if (step_log != 2'd3)
          step_log <= step_log + 2'd1;
      end else begin
        move_run <= move_run + 2'd1;
      end
    end
  end

endmodule
