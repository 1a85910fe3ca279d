// Reset test of narix_ctrl: no output bit may be unknown after reset.
`timescale 1ns/1ps

module tb_reset;

  // DUT
  logic        clk_div = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd_late;
  logic        overrun;
  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [4:0]  paddr;
  logic [31:0] pwdata;

  logic        run;
  logic [5:0]  count;
  logic        invert;
  logic        bypass;
  logic [31:0] coarse_sel;
  logic [30:0] fine_sel;
  logic        sel_ready;
  logic        locked;
  logic [31:0] prdata;
  logic        pready;

  narix_ctrl dut (.*);

  always #5 clk_div = !clk_div;
  always #7 pclk = !pclk;

  // RANDOM INPUTS
  // APB inputs stay idle apart from the address, which sweeps the read mux.
  int seed = 7321;

  task randomize_inputs();
    {pd_late, overrun} = $random(seed);
    paddr   = $random(seed);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    pwdata  = $random(seed);
  endtask

  // OUTPUT WORD
  localparam int OUTPUT_BITS = 1 + 6 + 1 + 1 + 32 + 31 + 1 + 1 + 32 + 1;

  logic [OUTPUT_BITS-1:0] outputs;

  assign outputs = {run, count, invert, bypass, coarse_sel, fine_sel, sel_ready, locked, prdata, pready};

  function int unknown_bits(input logic [OUTPUT_BITS-1:0] word);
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
    presetn = 1'b0;
    repeat (4) begin
      @(negedge clk_div);
      randomize_inputs();
    end
    #2 unknown_during_reset = unknown_bits(outputs);

    // RELEASE AND RUN
    @(negedge clk_div);
    #1 rst_n = 1'b1;
    presetn = 1'b1;
    repeat (5) begin
      @(negedge clk_div);
      randomize_inputs();
    end
    #2 unknown_after_reset = unknown_bits(outputs);

    // RESET AGAIN MID CYCLE
    #1 rst_n = 1'b0;
    presetn = 1'b0;
    #1 unknown_during_reset += unknown_bits(outputs);
    #1 rst_n = 1'b1;
    presetn = 1'b1;
    repeat (5) begin
      @(negedge clk_div);
      randomize_inputs();
    end
    #2 unknown_after_reset += unknown_bits(outputs);

    // EACH SIDE ALONE
    #1 rst_n = 1'b0;
    #3 rst_n = 1'b1;
    repeat (5) begin
      @(negedge clk_div);
      randomize_inputs();
    end
    #2 unknown_after_reset += unknown_bits(outputs);
    #1 presetn = 1'b0;
    #3 presetn = 1'b1;
    repeat (5) begin
      @(negedge pclk);
      randomize_inputs();
    end
    #2 unknown_after_reset += unknown_bits(outputs);

    $display("reset_unknown_during_reset = %0d", unknown_during_reset);
    $display("reset_unknown_outputs = %0d", unknown_after_reset);
    if (unknown_after_reset != 0 || unknown_during_reset != 0)
      $display("tb_reset: unknown output bits");
    $finish;
  end

endmodule
