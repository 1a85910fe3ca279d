// Tracking filter of the Narix DLL: one signed fine step per clk_div update, never into count.
module narix_track (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   restart,      // forget the step history
  input  logic                   update,
  input  logic                   late,         // 1 adds delay
  input  logic [5:0]             fine_per_coarse,
  input  logic [4:0]             coarse,
  input  logic [4:0]             fine,
  output logic [1:0][4:0]        coarse_next,  // indexed by the decision
  output logic [1:0][4:0]        fine_next,
  output logic [1:0]             carry,        // coarse moves one cell
  output logic [1:0]             blocked,
  output logic [1:0][4:0]        delta,        // signed LSB of the move, blocked or not
  output logic [3:0]             step_size     // largest move of the next update, registered
);

  localparam int FINE_MAX   = 31;
  localparam int COARSE_MAX = 31;

  // STEP STATE
  logic [1:0] step_log;                        // step is 1 << step_log
  logic [1:0] move_run;                        // moves taken at this step
  logic       last_late;
  logic       have_last;
  logic [3:0] step;                            // size of a move that keeps the last direction

  assign step      = 4'd1 << step_log;
  assign step_size = step;

  // CANDIDATES
  // Every code is computed for both decisions from registered values, so late only
  // selects between them at the flops. The blocks use always @*, because Icarus reports
  // every constant select of a vector read in always_comb.
  logic [1:0][1:0] step_log_next, move_run_next;
  logic [1:0]      last_late_next, have_last_next;
  logic [1:0]      moved;

  for (genvar decision = 0; decision < 2; decision++) begin : candidate
    logic              reversal;
    logic [3:0]        size;
    logic signed [7:0] fine_sum, fine_carry;
    logic signed [6:0] coarse_sum;
    logic              fine_fits, carry_fits, coarse_fits;

    assign reversal = !have_last || (decision != 0) != last_late;
    assign size     = reversal ? 4'd1 : step;

    always @* begin
      if (decision != 0) begin
        fine_sum   = $signed({3'b0, fine}) + $signed({4'b0, size});
        fine_carry = $signed({3'b0, fine}) + $signed({4'b0, size}) - $signed({2'b0, fine_per_coarse});
        coarse_sum = $signed({2'b0, coarse}) + 7'sd1;
      end else begin
        fine_sum   = $signed({3'b0, fine}) - $signed({4'b0, size});
        fine_carry = $signed({3'b0, fine}) - $signed({4'b0, size}) + $signed({2'b0, fine_per_coarse});
        coarse_sum = $signed({2'b0, coarse}) - 7'sd1;
      end

      fine_fits   = fine_sum >= 0 && fine_sum <= FINE_MAX;
      carry_fits  = fine_carry >= 0 && fine_carry <= FINE_MAX;
      coarse_fits = coarse_sum >= 0 && coarse_sum <= COARSE_MAX;
    end

    // A coarse end blocks the update. Count is left to the search, because a count
    // carry under running edges moves some of them by a whole ring period.
    always @* begin
      coarse_next[decision] = coarse;
      fine_next[decision]   = fine;
      carry[decision]       = 1'b0;
      blocked[decision]     = 1'b0;

      if (update) begin
        if (fine_fits) begin
          fine_next[decision] = fine_sum[4:0];
        end else if (carry_fits && coarse_fits) begin
          fine_next[decision]   = fine_carry[4:0];
          coarse_next[decision] = coarse_sum[4:0];
          carry[decision]       = 1'b1;
        end else begin
          blocked[decision] = 1'b1;
        end
      end

      moved[decision] = update && !blocked[decision];
      delta[decision] = decision != 0 ? {1'b0, size} : 5'd0 - {1'b0, size};
    end

    // step doubling
    always @* begin
      step_log_next[decision]  = step_log;
      move_run_next[decision]  = move_run;
      last_late_next[decision] = last_late;
      have_last_next[decision] = have_last;
      if (restart || (update && blocked[decision])) begin
        step_log_next[decision]  = 2'd0;
        move_run_next[decision]  = 2'd0;
        have_last_next[decision] = 1'b0;
      end else if (moved[decision]) begin
        last_late_next[decision] = decision != 0;
        have_last_next[decision] = 1'b1;
        if (reversal) begin
          step_log_next[decision] = 2'd0;
          move_run_next[decision] = 2'd1;
        end else if (move_run == 2'd3) begin
          move_run_next[decision] = 2'd0;
          if (step_log != 2'd3)
            step_log_next[decision] = step_log + 2'd1;
        end else begin
          move_run_next[decision] = move_run + 2'd1;
        end
      end
    end
  end

  // STEP CONTROL
  logic [5:0] step_chosen;

  narix_decision #(.WIDTH(6)) decision (
    .late     (late),
    .if_early ({step_log_next[0], move_run_next[0], last_late_next[0], have_last_next[0]}),
    .if_late  ({step_log_next[1], move_run_next[1], last_late_next[1], have_last_next[1]}),
    .chosen   (step_chosen)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      {step_log, move_run, last_late, have_last} <= '0;
    else
      {step_log, move_run, last_late, have_last} <= step_chosen;

endmodule
