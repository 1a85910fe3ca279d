// Controller and behavioural cell pair in one Icarus run, for the loop's settling run.
`timescale 1ps/1fs

module narix_settle_cosim (
  // PIN ORDER
  // Inputs come first and then outputs, each in the order declared here, with vectors most
  // significant bit first. ngspice runs one co-simulation in a process, so the controller and
  // both behavioural cells share this one. The 79 output pins are those of narix_ctrl_cosim from
  // run to tracking (74), then done_a, overrun_a, done_b, overrun_b and sel_ready.
  input  wire        clk_div,
  input  wire        rst_n,
  input  wire        pd_late,
  input  wire        overrun,
  input  wire        boot_clock,
  input  wire        trig_a,
  input  wire        trig_b,
  input  wire        cell_rst,
  input  wire [5:0]  cell_count,
  output wire        run,
  output wire [5:0]  count,
  output wire        invert,
  output wire        bypass,
  output wire [31:0] coarse_sel,
  output wire [30:0] fine_sel,
  output wire        locked,
  output wire        tracking,
  output wire        done_a,
  output wire        overrun_a,
  output wire        done_b,
  output wire        overrun_b,
  output wire        sel_ready
);

  narix_ctrl_cosim logic_side (
    .clk_div (clk_div), .rst_n (rst_n), .pd_late (pd_late), .overrun (overrun), .boot_clock (boot_clock),
    .run (run), .count (count), .invert (invert), .bypass (bypass),
    .coarse_sel (coarse_sel), .fine_sel (fine_sel), .locked (locked), .tracking (tracking),
    .sel_ready (sel_ready)
  );

  ccdc_behav cell_a (
    .trig (trig_a), .rst (cell_rst),
    .c0 (cell_count[0]), .c1 (cell_count[1]), .c2 (cell_count[2]),
    .c3 (cell_count[3]), .c4 (cell_count[4]), .c5 (cell_count[5]),
    .done (done_a), .overrun (overrun_a)
  );

  ccdc_behav cell_b (
    .trig (trig_b), .rst (cell_rst),
    .c0 (cell_count[0]), .c1 (cell_count[1]), .c2 (cell_count[2]),
    .c3 (cell_count[3]), .c4 (cell_count[4]), .c5 (cell_count[5]),
    .done (done_b), .overrun (overrun_b)
  );

endmodule
