// Activity of the routed narix_ctrl in tracking, for the power figure of the flow.
`timescale 1ns/10ps

module tb_power;

  localparam CTRL = 5'h00, STATUS = 5'h04, FORCE = 5'h0C;
  localparam LOAD_TRACK = 32'h10;
  localparam FINE_PER_COARSE = 13;     // TRACK reset value
  localparam COARSE_PER_COUNT = 7;
  localparam EDGES = 2000;
  localparam READ_EVERY = 100;
  localparam TRACK_LIMIT = 8;          // fine steps, the largest tracking step

  reg clk_div = 1'b0, pclk = 1'b0;
  reg rst_n = 1'b0, presetn = 1'b0;
  reg pd_late = 1'b0, overrun = 1'b0;
  reg psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  reg [4:0] paddr = 5'd0;
  reg [31:0] pwdata = 32'd0;
  wire run, invert, bypass, sel_ready, locked, pready;
  wire [5:0] count;
  wire [31:0] coarse_sel, prdata;
  wire [30:0] fine_sel;

  narix_ctrl dut (
    .clk_div(clk_div), .rst_n(rst_n), .pd_late(pd_late), .overrun(overrun),
    .run(run), .count(count), .invert(invert), .bypass(bypass),
    .coarse_sel(coarse_sel), .fine_sel(fine_sel), .sel_ready(sel_ready), .locked(locked),
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready)
  );

  // CLOCKS
  // clk_div at 50 MHz (200 MHz input) and pclk at 100 MHz, offset so that no edges coincide
  always #10 clk_div = !clk_div;
  initial begin
    #2.3;
    forever #5 pclk = !pclk;
  end

  // BANG-BANG PLANT
  // The delay is counted in fine steps and the target in half steps, so the detector never sees a tie.
  // The target drifts in a triangle of 20 fine steps each way, which makes tracking carry into coarse.
  integer target2 = 2 * (2 * COARSE_PER_COUNT * FINE_PER_COARSE + 10 * FINE_PER_COARSE + 16) + 1;
  integer drift = 0, direction = 1, edges = 0;

  function integer ones(input [31:0] word);
    integer i;
    begin
      ones = 0;
      for (i = 0; i < 32; i = i + 1)
        ones = ones + word[i];
    end
  endfunction

  function integer delay(input integer dummy);
    delay = count * COARSE_PER_COUNT * FINE_PER_COARSE + ones(coarse_sel) * FINE_PER_COARSE + ones({1'b0, fine_sel});
  endfunction

  always @(negedge clk_div) begin
    pd_late <= 2 * delay(0) < target2 + 2 * drift;
    edges <= edges + 1;
    if (edges % 25 == 24) begin
      if (drift == 20 || drift == -20)
        direction = -direction;
      drift = drift + direction;
    end
  end

  // APB
  task apb(input write, input [4:0] address, input [31:0] data, output [31:0] read);
    begin
      @(posedge pclk);
      #1 psel = 1'b1; penable = 1'b0; pwrite = write; paddr = address; pwdata = data;
      @(posedge pclk);
      #1 penable = 1'b1;
      @(negedge pclk);
      while (!pready)
        @(negedge pclk);
      read = prdata;
      @(posedge pclk);
      #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    end
  endtask

  // SEQUENCE
  // Tracking is judged on the ports: at every read the codes must lie within the largest tracking
  // step of the plant's target.
  reg [1023:0] vcd;
  reg [31:0] word;
  integer reads = 0, misses = 0, locked_reads = 0, error, i;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd))
      vcd = "tb_power.vcd";
    #200;
    rst_n = 1'b1;
    presetn = 1'b1;
    repeat (8) @(posedge clk_div);

    // count 2, coarse 10, fine 16, invert 0
    apb(1'b1, FORCE, {8'h00, 3'b000, 5'd16, 3'b000, 5'd10, 2'b00, 6'd2}, word);
    apb(1'b1, CTRL, LOAD_TRACK, word);
    repeat (16) @(posedge clk_div);

    $dumpfile(vcd);
    $dumpvars(0, dut);
    for (i = 0; i < EDGES / READ_EVERY; i = i + 1) begin
      repeat (READ_EVERY) @(posedge clk_div);
      error = 2 * delay(0) - target2 - 2 * drift;
      misses = misses + (error > 2 * TRACK_LIMIT || error < -2 * TRACK_LIMIT);
      apb(1'b0, STATUS, 32'd0, word);
      reads = reads + 1;
      locked_reads = locked_reads + word[4];
    end
    $dumpflush;

    $display("status_reads = %0d", reads);
    $display("track_misses = %0d", misses);
    $display("locked_reads = %0d", locked_reads);
    $display("tb_power done");
    $finish;
  end

endmodule
