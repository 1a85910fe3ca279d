// Reset test of narix_ctrl: no output bit may be unknown after reset.
`timescale 1ns/1ps

module tb_reset;

  // DUT
  logic        clk_div = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd_late;
  logic        overrun;
  logic        bypass_mode;
  logic        load_track;
  logic [5:0]  force_count;
  logic [4:0]  force_coarse;
  logic [4:0]  force_fine;
  logic        force_invert;
  logic [5:0]  fine_per_coarse;
  logic [5:0]  coarse_per_count;

  logic        run;
  logic [5:0]  count;
  logic        invert;
  logic        bypass;
  logic [31:0] coarse_sel;
  logic [30:0] fine_sel;
  logic        locked;
  logic        lost_lock;
  logic [4:0]  coarse;
  logic [4:0]  fine;

  narix_ctrl dut (.*);

  always #5 clk_div = !clk_div;

  // RANDOM INPUTS
  int seed = 7321;

  task randomize_inputs();
    {pd_late, overrun, bypass_mode, load_track, force_invert} = $random(seed);
    {force_count, force_coarse, force_fine} = $random(seed);
    {fine_per_coarse, coarse_per_count} = $random(seed);
  endtask

  // OUTPUT WORD
  logic [84:0] outputs;

  assign outputs = {run, count, invert, bypass, coarse_sel, fine_sel, locked, lost_lock,
                    coarse, fine};

  function int unknown_bits(input logic [84:0] word);
    int n;
    n = 0;
    for (int i = 0; i < $bits(word); i++)
      if (word[i] === 1'bx || word[i] === 1'bz)
        n++;
    return n;
  endfunction

  int unknown_during_reset;
  int unknown_after_reset;

  initial begin
    randomize_inputs();

    // RESET WITH RANDOM INPUTS
    #1 rst_n = 1'b0;
    repeat (4) begin
      @(negedge clk_div);
      randomize_inputs();
    end
    #2 unknown_during_reset = unknown_bits(outputs);

    // RELEASE AND RUN
    @(negedge clk_div);
    #1 rst_n = 1'b1;
    repeat (5) begin
      @(negedge clk_div);
      randomize_inputs();
    end
    #2 unknown_after_reset = unknown_bits(outputs);

    // RESET AGAIN MID CYCLE
    #1 rst_n = 1'b0;
    #1 unknown_during_reset += unknown_bits(outputs);
    #1 rst_n = 1'b1;
    repeat (5) begin
      @(negedge clk_div);
      randomize_inputs();
    end
    #2 unknown_after_reset += unknown_bits(outputs);

    $display("reset_unknown_during_reset = %0d", unknown_during_reset);
    $display("reset_unknown_outputs = %0d", unknown_after_reset);
    if (unknown_after_reset != 0 || unknown_during_reset != 0)
      $fatal(1, "tb_reset: unknown output bits");
    $finish;
  end

endmodule
