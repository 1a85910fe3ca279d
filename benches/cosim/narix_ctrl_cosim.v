// Clock-domain core of narix_ctrl for the ngspice d_cosim loop bench, with the force codes fixed at compile time.
`timescale 1ps/1ps

`ifndef PRESET_COUNT
`define PRESET_COUNT 2
`endif
`ifndef PRESET_COARSE
`define PRESET_COARSE 0
`endif
`ifndef PRESET_FINE
`define PRESET_FINE 16
`endif
`ifndef PRESET_INVERT
`define PRESET_INVERT 0
`endif
`ifndef FINE_PER_COARSE
`define FINE_PER_COARSE 19
`endif
`ifndef COARSE_PER_COUNT
`define COARSE_PER_COUNT 5
`endif
`ifndef BYPASS_MODE
`define BYPASS_MODE 0
`endif

module narix_ctrl_cosim (
  // PIN ORDER
  // d_cosim takes every input port first and then every output port, each in the
  // order declared here. A vector port takes one pin a bit, most significant bit
  // first, so count[5] is the first pin after run and count[0] the sixth. A 32-bit
  // port fills exactly 32 pins (coarse_sel[31] first). The 75 output pins are:
  //   run, count[5:0], invert, bypass, coarse_sel[31:0], fine_sel[30:0], locked, tracking, sel_ready
  // benches/cosim/cosim_check.sp shows this order on the nodes.
  input  wire        clk_div,
  input  wire        rst_n,
  input  wire        pd_late,
  input  wire        overrun,
  input  wire        boot_clock,
  output wire        run,
  output wire [5:0]  count,
  output wire        invert,
  output wire        bypass,
  output wire [31:0] coarse_sel,
  output wire [30:0] fine_sel,
  output wire        locked,
  output wire        tracking,  // force codes loaded, tracking under way
  output wire        sel_ready
);

  // BOOT
  // The bench gives three pulses on boot_clock in the first 300 ps, just after rst_n rises. They take
  // the logic through its reset synchroniser and the code load, so a transistor run starts at the
  // preset codes instead of spending three clk_div periods on it. The preset is loaded again at the
  // first two clk_div edges from the core, and tracking starts at the third. The code bank takes a
  // new count two reference cycles after the clk_div edge, so the decision at the second edge would
  // still read an fb edge launched under the count that the bank held before the preset.
  wire logic_clock = clk_div | boot_clock;
  wire logic_rst_n = rst_n;

  // LOAD
  reg [2:0] load_cycles;
  wire      load_track = load_cycles != 3'd5;
  assign    tracking = !load_track;

  always @(posedge logic_clock or negedge logic_rst_n)
    if (!logic_rst_n)
      load_cycles <= 3'd0;
    else if (load_track)
      load_cycles <= load_cycles + 3'd1;

  // CONTROLLER
  // The clk_div core runs alone, with the register side tied off: no standby, clock
  // present, no override and no search, so the load above is the only way in.
  wire [3:0] state;
  wire [4:0] coarse;
  wire [4:0] fine;
  wire [5:0] fine_per_coarse;
  wire [5:0] coarse_per_count;
  wire       lost_lock;
  wire       cal_fail;
  wire       overrun_seen;

  narix_seq ctrl (
    .clk_div                (logic_clock),
    .rst_n                  (logic_rst_n),
    .standby                (1'b0),
    .clock_ok               (1'b1),
    .wake                   (1'b0),
    .pd_late                (pd_late),
    .overrun                (overrun),
    .bypass_mode            (1'b`BYPASS_MODE),
    .auto_relock            (1'b0),
    .override               (1'b0),
    .restart                (1'b0),
    .load_track             (load_track),
    .force_count            (6'd`PRESET_COUNT),
    .force_coarse           (5'd`PRESET_COARSE),
    .force_fine             (5'd`PRESET_FINE),
    .force_invert           (1'b`PRESET_INVERT),
    .ratio_load             (load_track),
    .ratio_fine_per_coarse  (6'd`FINE_PER_COARSE),
    .ratio_coarse_per_count (6'd`COARSE_PER_COUNT),
    .run                    (run),
    .count                  (count),
    .invert                 (invert),
    .bypass                 (bypass),
    .coarse_sel             (coarse_sel),
    .fine_sel               (fine_sel),
    .sel_ready              (sel_ready),
    .locked                 (locked),
    .state                  (state),
    .coarse                 (coarse),
    .fine                   (fine),
    .fine_per_coarse        (fine_per_coarse),
    .coarse_per_count       (coarse_per_count),
    .lost_lock              (lost_lock),
    .cal_fail               (cal_fail),
    .overrun_seen           (overrun_seen)
  );

  // CODE TRACE
  // One line an update in the ngspice log. The loop bench fails a run that printed none, and the
  // log keeps the code history of each run. The time is $time in this module's unit (ps) as an
  // integer, since %t would scale it to the finest precision of any module compiled with it.
  always @(posedge logic_clock)
    if (logic_rst_n)
      $display("narix_codes %0d count %0d invert %0d coarse %0d fine %0d locked %0d tracking %0d",
               $time, count, invert, coarse, fine, locked, tracking);

endmodule
