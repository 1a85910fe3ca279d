// Self-checking testbench of the Narix synchroniser, toggle handshake and clock monitor.
`timescale 1ns/1ps

module tb_cdc;

  // CLOCKS
  // Source and destination periods are changed between cases, with no common multiple.
  real  src_half = 5.0, dst_half = 7.3;
  logic src_clk = 1'b0, dst_clk = 1'b0;
  logic src_rst_n = 1'b0, dst_rst_n = 1'b0;

  always #(src_half) src_clk = !src_clk;
  always #(dst_half) dst_clk = !dst_clk;

  // SYNCHRONISER
  logic [1:0] level_in = 2'b00;
  logic [1:0] level_out;

  narix_sync #(.WIDTH(2), .RESET(2'b10)) sync (.clk(dst_clk), .rst_n(dst_rst_n), .in(level_in),
                                               .out(level_out));

  // HANDSHAKE
  logic        send = 1'b0;
  logic [15:0] send_data = '0;
  logic        busy, request;
  logic [15:0] data;
  logic        valid, seen;

  narix_handshake #(.WIDTH(16), .RESET(16'h1234)) channel (
    .src_clk, .src_rst_n, .send, .send_data, .busy, .request,
    .dst_clk, .dst_rst_n, .data, .valid, .seen
  );

  logic       clear_send = 1'b0;
  logic [1:0] clear_data;
  logic       clear_busy, clear_valid;
  logic [1:0] clear_out;

  narix_handshake #(.WIDTH(2), .CLEAR_HOLD(1'b1)) command_channel (
    .src_clk, .src_rst_n, .send(clear_send), .send_data(clear_data), .busy(clear_busy),
    .request(), .dst_clk, .dst_rst_n, .data(clear_out), .valid(clear_valid), .seen()
  );

  // CLOCK MONITOR
  logic pclk = 1'b0, presetn = 1'b0;
  logic heartbeat = 1'b0, standby = 1'b0, asleep = 1'b0, locked = 1'b0;
  logic clock_alive, clock_lost, lost_lock;

  always #5 pclk = !pclk;                      // 100 MHz, the fastest pclk

  narix_clock_monitor monitor (.pclk, .presetn, .heartbeat, .standby, .asleep, .locked,
                               .clock_alive, .clock_lost, .lost_lock);

  // BOOKKEEPING
  int cases = 0;
  int failed_cases = 0;
  int case_errors;
  string case_name;

  task check(input bit condition, input string what);
    if (!condition) begin
      case_errors++;
      if (case_errors <= 5)
        $display("  FAIL %s: %s (time %0t)", case_name, what, $time);
    end
  endtask

  task begin_case(input string name);
    case_name   = name;
    case_errors = 0;
  endtask

  task end_case();
    cases++;
    if (case_errors != 0)
      failed_cases++;
    $display("case %-34s %s", case_name, case_errors == 0 ? "pass" : "FAIL");
  endtask

  // RECEIVER LOG
  logic [15:0] received [$];
  int          valid_cycles;

  always @(posedge dst_clk)
    if (valid) begin
      received.push_back(data);
      valid_cycles++;
    end

  int clear_arrivals;
  logic [1:0] clear_last;

  always @(posedge dst_clk)
    if (clear_valid) begin
      clear_arrivals++;
      clear_last = clear_out;
    end

  // Send n random words as fast as busy allows, then wait for the last acknowledge.
  logic [15:0] sent [$];
  int          seed = 4711;

  task send_words(input int n);
    for (int i = 0; i < n; i++) begin
      @(negedge src_clk);
      while (busy) @(negedge src_clk);
      send_data = $random(seed);
      send = 1'b1;
      sent.push_back(send_data);
      @(negedge src_clk);
      send = 1'b0;
      check(busy, "busy not raised after a send");
      // a send while busy must be ignored
      send_data = ~send_data;
      send = 1'b1;
      @(negedge src_clk);
      send = 1'b0;
    end
    while (busy) @(negedge src_clk);
    repeat (4) @(negedge dst_clk);
  endtask

  task compare_words(input string label);
    check(received.size() == sent.size(),
          $sformatf("%s: %0d words received for %0d sent", label, received.size(), sent.size()));
    for (int i = 0; i < sent.size() && i < received.size(); i++)
      check(received[i] == sent[i], $sformatf("%s: word %0d is %h, %h sent", label, i, received[i], sent[i]));
    check(valid_cycles == sent.size(), $sformatf("%s: valid high %0d cycles", label, valid_cycles));
  endtask

  int edges_seen;
  int lost_pulses;

  always @(posedge pclk)
    if (lost_lock)
      lost_pulses++;

  task beat(input int n, input real half);
    repeat (n) begin
      #(half) heartbeat = !heartbeat;
    end
  endtask

  initial begin
    // RESET
    #23;
    src_rst_n = 1'b1;
    dst_rst_n = 1'b1;
    presetn   = 1'b1;

    // SYNCHRONISER
    begin_case("sync_reset_and_latency");
    dst_rst_n = 1'b0;
    #1 check(level_out == 2'b10, "reset value not taken");
    dst_rst_n = 1'b1;
    @(negedge dst_clk);
    level_in = 2'b01;
    @(posedge dst_clk); #0.1;
    check(level_out == 2'b10, "level passed in one edge");
    @(posedge dst_clk); #0.1;
    check(level_out == 2'b01, "level not passed in two edges");
    end_case();

    // HANDSHAKE, SLOW DESTINATION
    begin_case("handshake_slow_destination");
    check(data == 16'h1234, "reset word not taken");
    received.delete(); sent.delete(); valid_cycles = 0;
    send_words(40);
    compare_words("slow");
    end_case();

    // HANDSHAKE, FAST DESTINATION
    begin_case("handshake_fast_destination");
    src_half = 37.0;                            // 13.5 MHz source
    dst_half = 5.0;
    received.delete(); sent.delete(); valid_cycles = 0;
    send_words(20);
    compare_words("fast");
    src_half = 5.0;
    dst_half = 7.3;
    end_case();

    // HANDSHAKE WITH A STOPPED DESTINATION
    begin_case("handshake_waits_for_stopped_clock");
    received.delete(); sent.delete(); valid_cycles = 0;
    dst_half = 1.0e6;                          // effectively stopped
    @(negedge src_clk);
    send_data = 16'hbeef;
    send = 1'b1;
    sent.push_back(send_data);
    @(negedge src_clk);
    send = 1'b0;
    repeat (50) @(negedge src_clk);
    check(busy, "busy dropped with the destination stopped");
    check(received.size() == 0, "word delivered with the destination stopped");
    dst_half = 7.3;
    #(1.0e6 + 10.0);
    repeat (20) @(negedge src_clk);
    while (busy) @(negedge src_clk);
    repeat (4) @(negedge dst_clk);
    compare_words("stopped");
    end_case();

    // HANDSHAKE AFTER A DESTINATION RESET
    begin_case("cleared_hold_after_destination_reset");
    clear_arrivals = 0;
    @(negedge src_clk);
    clear_data = 2'b10;
    clear_send = 1'b1;
    @(negedge src_clk);
    clear_send = 1'b0;
    while (clear_busy) @(negedge src_clk);
    check(clear_arrivals == 1 && clear_last == 2'b10, "command not delivered once");
    dst_rst_n = 1'b0;
    #3 dst_rst_n = 1'b1;
    repeat (10) @(negedge dst_clk);
    check(clear_last == 2'b00 || clear_arrivals == 1, "command delivered again after a reset");
    check(clear_out == 2'b00, "command word left set after a reset");
    end_case();

    // CLOCK MONITOR
    begin_case("monitor_slowest_clock_alive");
    // clk_div at 6.25 MHz toggles the heartbeat every 160 ns, 16 pclk cycles
    beat(40, 160.0);
    check(clock_alive, "clock_alive low at 6.25 MHz");
    check(!clock_lost, "clock_lost set with the clock running");
    end_case();

    begin_case("monitor_stop_drops_and_returns");
    locked = 1'b1;
    lost_pulses = 0;
    #600;
    check(clock_alive, "clock_alive dropped before 64 pclk cycles");
    #200;
    check(!clock_alive, "clock_alive high after 80 idle pclk cycles");
    check(clock_lost, "clock_lost not set on a stop");
    check(lost_pulses == 1, $sformatf("%0d lost_lock pulses, 1 expected", lost_pulses));
    locked = 1'b0;
    beat(6, 10.0);
    #40;
    check(clock_alive && !clock_lost, "clock return not seen");
    end_case();

    begin_case("monitor_stop_in_standby");
    beat(10, 20.0);
    standby = 1'b1;
    lost_pulses = 0;
    #1000;
    check(!clock_alive, "clock_alive high with the clock stopped");
    check(!clock_lost, "clock_lost set on a stop in standby");
    check(lost_pulses == 0, "lost_lock pulse in standby");
    standby = 1'b0;
    #200;
    check(!clock_lost, "clock_lost set by leaving standby");
    beat(6, 10.0);
    asleep = 1'b1;
    #1000;
    check(!clock_lost, "clock_lost set on a stop while asleep");
    asleep = 1'b0;
    end_case();

    begin_case("monitor_stop_unlocked_no_lost_lock");
    beat(6, 10.0);
    lost_pulses = 0;
    #1000;
    check(clock_lost, "clock_lost not set");
    check(lost_pulses == 0, "lost_lock pulse without a lock");
    end_case();

    $display("failed_cases = %0d", failed_cases);
    $display("cases = %0d", cases);
    if (failed_cases != 0)
      $display("tb_cdc: %0d of %0d cases failed", failed_cases, cases);
    $finish;
  end

endmodule
