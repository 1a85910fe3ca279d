// Clock monitor that times the echo of a pclk probe through clk_div.
module narix_clock_monitor (
  input  logic pclk,
  input  logic pclk_rst_n,       // synchronised rst_n
  input  logic clk_div,
  input  logic rst_n,
  input  logic standby,          // CTRL.standby
  input  logic asleep,           // park seen on pclk
  input  logic locked,           // locked seen on pclk
  output logic clock_alive,
  output logic clock_lost,       // held from a stop outside standby until the clock returns
  output logic lost_lock         // one cycle, the clock stopped under a lock
);

  // The slowest clk_div (6.25 MHz, a 25 MHz input) returns the probe within three of its
  // periods and four pclk cycles, which is 100 cycles at the fastest pclk (200 MHz) when a
  // synchroniser flop on each side resolves late. The limit leaves 28 cycles above that.
  localparam int LIMIT = 128;

  // ECHO ON CLK_DIV
  logic       probe;
  logic [1:0] echo;

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n)
      echo <= 2'b00;
    else
      echo <= {echo[0], probe};

  // PROBE AND TIMER
  // The probe resets to the opposite of the echo, so clock_alive rises only after clk_div
  // has returned it once.
  logic [1:0] returned;
  logic       echoed;
  logic [6:0] idle;

  assign echoed = returned[1] == probe;

  always_ff @(posedge pclk or negedge pclk_rst_n)
    if (!pclk_rst_n) begin
      returned    <= 2'b00;
      probe       <= 1'b1;
      idle        <= '0;
      clock_alive <= 1'b0;
      clock_lost  <= 1'b0;
      lost_lock   <= 1'b0;
    end else begin
      returned  <= {returned[0], echo[1]};
      lost_lock <= 1'b0;
      if (echoed) begin
        probe       <= !probe;
        idle        <= '0;
        clock_alive <= 1'b1;
        clock_lost  <= 1'b0;
      end else if (idle != 7'(LIMIT - 1)) begin
        idle <= idle + 7'd1;
      end else if (clock_alive) begin
        clock_alive <= 1'b0;
        clock_lost  <= !standby && !asleep;
        lost_lock   <= locked;
      end
    end

endmodule
