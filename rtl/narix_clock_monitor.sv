// Watchdog on clk_div, run on pclk from the heartbeat toggle.
module narix_clock_monitor (
  input  logic pclk,
  input  logic presetn,
  input  logic heartbeat,        // toggles on every clk_div edge, asynchronous here
  input  logic standby,          // CTRL.standby
  input  logic asleep,           // park seen on pclk
  input  logic locked,           // locked seen on pclk
  output logic clock_alive,
  output logic clock_lost,       // held from a stop outside standby until the clock returns
  output logic lost_lock         // one cycle, the clock stopped under a lock
);

  localparam int IDLE_LIMIT = 63;

  logic       beat;
  logic       last_beat;
  logic [5:0] idle;

  narix_sync beat_sync (.clk(pclk), .rst_n(presetn), .in(heartbeat), .out(beat));

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      last_beat   <= 1'b0;
      idle        <= '0;
      clock_alive <= 1'b0;
      clock_lost  <= 1'b0;
      lost_lock   <= 1'b0;
    end else begin
      last_beat <= beat;
      lost_lock <= 1'b0;
      if (beat != last_beat) begin
        idle        <= '0;
        clock_alive <= 1'b1;
        clock_lost  <= 1'b0;
      end else if (clock_alive) begin
        if (idle == IDLE_LIMIT) begin
          clock_alive <= 1'b0;
          clock_lost  <= !standby && !asleep;
          lost_lock   <= locked;
        end else begin
          idle <= idle + 6'd1;
        end
      end
    end

endmodule
