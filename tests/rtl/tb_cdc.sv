// Self-checking testbench of the Narix synchroniser, toggle handshake and echo clock monitor.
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

  // Without a destination register the word is read at the edge of arrival.
  logic        direct_send = 1'b0;
  logic [15:0] direct_data;
  logic        direct_busy, direct_valid;
  logic [15:0] direct_out;

  narix_handshake #(.WIDTH(16), .DATA_REGISTER(1'b0)) direct_channel (
    .src_clk, .src_rst_n, .send(direct_send), .send_data(direct_data), .busy(direct_busy),
    .request(), .dst_clk, .dst_rst_n, .data(direct_out), .valid(direct_valid), .seen()
  );

  // CLOCK MONITOR
  // Each point starts clk_div at a random phase against pclk, and clk_div stops low.
  localparam int LIMIT = 128;                  // the monitor's echo limit in pclk cycles

  real  pclk_half = 2.5, div_half = 80.0;
  bit   div_running = 1'b0;
  logic pclk = 1'b0, clk_div = 1'b0, presetn = 1'b0, div_rst_n = 1'b0;
  logic standby = 1'b0, asleep = 1'b0, locked = 1'b0;
  logic clock_alive, clock_lost, lost_lock;

  always #(pclk_half) pclk = !pclk;

  // clk_div starts half a period after div_running rises, so each start sets its phase.
  always begin
    if (!div_running) begin
      clk_div = 1'b0;
      wait (div_running);
    end
    #(div_half);
    clk_div = div_running ? !clk_div : 1'b0;
  end

  narix_clock_monitor monitor (.pclk, .pclk_rst_n(presetn), .clk_div, .rst_n(div_rst_n), .standby,
                               .asleep, .locked, .clock_alive, .clock_lost, .lost_lock);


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

  logic [15:0] direct_received [$];
  int          direct_arrivals;

  always @(posedge dst_clk)
    if (direct_valid) begin
      direct_received.push_back(direct_out);
      direct_arrivals++;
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


  // MONITOR WATCH
  // Drops of clock_alive, the longest echo, and pclk cycles from the last clk_div edge to the loss.
  int lost_pulses;
  int alive_drops;
  int worst_echo;
  int cycles_since_edge;
  int loss_cycles;
  bit watch = 1'b0;

  always @(posedge pclk) begin
    if (lost_lock)
      lost_pulses++;
    if (watch && monitor.echoed && monitor.idle > worst_echo)
      worst_echo = monitor.idle;
    cycles_since_edge++;
  end

  always @(posedge clk_div)
    cycles_since_edge = 0;

  always @(negedge clock_alive)
    if (watch)
      alive_drops++;

  always @(posedge clock_lost)
    loss_cycles = cycles_since_edge;

  // One point: clk_div runs for a number of its periods, then stops. The monitor must never
  // drop clock_alive while it runs and must report the loss within the limit after it stops.
  int points;
  int worst_loss;
  int errors_before;

  // 32 pclk frequencies in MHz, with clk_div/2k of a 50 MHz clk_div, its multiples and points beside them
  real sweep_mhz [0:31] = '{10.0, 12.47, 12.5, 12.53, 14.3, 16.67, 20.0, 24.9, 24.94, 25.0, 25.06,
                            30.0, 33.3, 40.0, 49.9, 50.0, 50.1, 60.0, 66.67, 75.0, 87.5, 99.8,
                            100.0, 100.2, 125.0, 133.3, 149.9, 150.0, 166.7, 175.0, 199.5, 200.0};
  int point_seed = 2024;

  task monitor_point(input real pclk_ns, input real div_ns, input int periods);
    real limit_ns;
    pclk_half = pclk_ns / 2.0;
    div_half  = div_ns / 2.0;
    limit_ns  = (LIMIT + 6) * pclk_ns;
    #(($urandom(point_seed) % 1000) * div_ns / 1000.0);
    div_running = 1'b1;
    #(4 * div_ns + 8 * pclk_ns + limit_ns);
    check(clock_alive && !clock_lost,
          $sformatf("pclk %.3f ns, clk_div %.3f ns: clock not seen after its start", pclk_ns, div_ns));
    watch       = 1'b1;
    alive_drops = 0;
    #(periods * div_ns);
    watch = 1'b0;
    check(alive_drops == 0 && clock_alive && !clock_lost,
          $sformatf("pclk %.3f ns, clk_div %.3f ns: %0d drops of clock_alive with clk_div running",
                    pclk_ns, div_ns, alive_drops));
    loss_cycles = -1;
    div_running = 1'b0;
    #(div_ns + limit_ns);
    check(!clock_alive && clock_lost,
          $sformatf("pclk %.3f ns, clk_div %.3f ns: no loss %.0f ns after the stop", pclk_ns, div_ns, limit_ns));
    if (loss_cycles > worst_loss)
      worst_loss = loss_cycles;
    points++;
  endtask

  initial begin
    // RESET
    #23;
    src_rst_n = 1'b1;
    dst_rst_n = 1'b1;
    presetn   = 1'b1;
    div_rst_n = 1'b1;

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


    // HANDSHAKE WITHOUT A DESTINATION REGISTER
    begin_case("handshake_word_at_arrival");
    direct_received.delete();
    sent.delete();
    direct_arrivals = 0;
    for (int i = 0; i < 30; i++) begin
      @(negedge src_clk);
      while (direct_busy) @(negedge src_clk);
      direct_data = $random(seed);
      direct_send = 1'b1;
      sent.push_back(direct_data);
      @(negedge src_clk);
      direct_send = 1'b0;
      direct_data = ~direct_data;            // the hold must keep the word sent
    end
    while (direct_busy) @(negedge src_clk);
    repeat (4) @(negedge dst_clk);
    check(direct_arrivals == sent.size(), $sformatf("%0d arrivals for %0d words", direct_arrivals, sent.size()));
    for (int i = 0; i < sent.size() && i < direct_received.size(); i++)
      check(direct_received[i] == sent[i], $sformatf("word %0d is %h, %h sent", i, direct_received[i], sent[i]));
    end_case();

    // HANDSHAKE AFTER A RESET OF BOTH ENDS
    begin_case("no_transfer_after_shared_reset");
    direct_arrivals = 0;
    @(negedge src_clk);
    direct_data = 16'h0bad;
    direct_send = 1'b1;
    @(negedge src_clk);
    direct_send = 1'b0;
    while (direct_busy) @(negedge src_clk);
    repeat (4) @(negedge dst_clk);
    check(direct_arrivals == 1, "an odd transfer not delivered once");
    direct_arrivals = 0;
    src_rst_n = 1'b0;
    dst_rst_n = 1'b0;
    #3;
    src_rst_n = 1'b1;
    dst_rst_n = 1'b1;
    repeat (10) @(negedge dst_clk);
    check(direct_arrivals == 0, "a word delivered after a reset of both ends");
    end_case();

    // CLOCK MONITOR
    begin_case("monitor_slowest_clock_fastest_pclk");
    // 25 MHz input, so clk_div at 6.25 MHz, and pclk at 200 MHz
    worst_echo = 0;
    monitor_point(5.0, 160.0, 400);
    check(worst_echo < LIMIT, $sformatf("echo took %0d pclk cycles", worst_echo));
    $display("  longest echo %0d pclk cycles, limit %0d", worst_echo, LIMIT);
    end_case();

    begin_case("monitor_pclk_half_clk_div_exactly");
    // 200 MHz input, so clk_div at 50 MHz, and pclk at 25 MHz, started at eight fixed phases
    for (int phase = 0; phase < 8; phase++) begin
      pclk_half = 20.0;
      @(posedge pclk);
      #(phase * 5.0 + 0.25);
      div_half    = 10.0;
      div_running = 1'b1;
      #(6000.0);
      watch       = 1'b1;
      alive_drops = 0;
      #(2000 * 20.0);
      watch = 1'b0;
      check(alive_drops == 0 && clock_alive && !clock_lost,
            $sformatf("phase %0d: %0d drops of clock_alive", phase, alive_drops));
      div_running = 1'b0;
      #(20.0 + (LIMIT + 6) * 40.0);
      check(!clock_alive && clock_lost, $sformatf("phase %0d: no loss after the stop", phase));
    end
    end_case();

    begin_case("monitor_pclk_24_94_mhz");
    monitor_point(1000.0 / 24.94, 20.0, 20000);
    end_case();

    begin_case("monitor_pclk_sweep_10_to_200_mhz");
    // every sweep point against clk_div at 50 MHz (200 MHz input) and at 6.25 MHz (25 MHz input)
    begin
      worst_echo = 0;
      worst_loss = 0;
      points = 0;
      foreach (sweep_mhz[i]) begin
        errors_before = case_errors;
        monitor_point(1000.0 / sweep_mhz[i], 20.0, 400);
        monitor_point(1000.0 / sweep_mhz[i], 160.0, 60);
        if (case_errors != errors_before)
          $display("  miss at pclk %.2f MHz", sweep_mhz[i]);
      end
      check(worst_loss <= LIMIT + 6, $sformatf("loss %0d pclk cycles after the last clk_div edge", worst_loss));
      $display("  %0d points, longest echo %0d pclk cycles, loss at most %0d pclk cycles after the last clk_div edge",
               points, worst_echo, worst_loss);
    end
    end_case();

    // pclk at 100 MHz and clk_div at 6.25 MHz for the remaining cases
    pclk_half   = 5.0;
    div_half    = 80.0;
    div_running = 1'b1;
    #2000;

    begin_case("monitor_stop_drops_and_returns");
    locked = 1'b1;
    lost_pulses = 0;
    div_running = 1'b0;
    #1000;
    check(clock_alive, "clock_alive dropped before the limit");
    #500;
    check(!clock_alive, "clock_alive high 150 pclk cycles after the stop");
    check(clock_lost, "clock_lost not set on a stop");
    check(lost_pulses == 1, $sformatf("%0d lost_lock pulses, 1 expected", lost_pulses));
    locked = 1'b0;
    div_running = 1'b1;
    #600;
    check(clock_alive && !clock_lost, "clock return not seen");
    end_case();

    begin_case("monitor_stop_in_standby");
    standby = 1'b1;
    lost_pulses = 0;
    div_running = 1'b0;
    #2000;
    check(!clock_alive, "clock_alive high with the clock stopped");
    check(!clock_lost, "clock_lost set on a stop in standby");
    check(lost_pulses == 0, "lost_lock pulse in standby");
    standby = 1'b0;
    #200;
    check(!clock_lost, "clock_lost set by leaving standby");
    div_running = 1'b1;
    #600;
    asleep = 1'b1;
    div_running = 1'b0;
    #2000;
    check(!clock_lost, "clock_lost set on a stop while asleep");
    asleep = 1'b0;
    end_case();

    begin_case("monitor_stop_unlocked_no_lost_lock");
    div_running = 1'b1;
    #600;
    lost_pulses = 0;
    div_running = 1'b0;
    #2000;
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
