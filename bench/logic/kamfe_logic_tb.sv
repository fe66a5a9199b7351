`timescale 1ns/1ps

// Self-checking bench of the sequencer driving the channel's real-number model.
// The model's hit reaches the sequencer together with the bench's own hit
// pulses, which give exact edges at the window's limits. Every check is
// printed with its name; a failed one is listed as FAIL and counted.
module kamfe_logic_tb;

  localparam real CYCLE       = 100.0;
  localparam int  FIRST_DELAY = 200;

  // Tester
  logic        clock_running = 1'b0;
  logic        clock         = 1'b0;
  logic        reset         = 1'b0;
  logic        start         = 1'b0;
  logic [7:0]  count         = 8'd4;
  logic [15:0] period        = 16'd100;
  logic [15:0] width         = 16'd50;
  logic [15:0] window_open   = 16'd1;
  logic [15:0] window_close  = 16'd95;
  logic [2:0]  trim_in       = 3'd3;
  logic        bench_hit     = 1'b0;

  // References
  real vinj = 0.0;
  real vth  = 0.215;
  real vblr = 0.15;

  logic       strobe;
  logic       settle;
  logic [2:0] trim;
  logic [7:0] hits;
  logic       done;
  logic [7:0] extra_hits;
  logic       channel_hit;
  logic       sequencer_hit;
  real        shout;

  assign sequencer_hit = channel_hit | bench_hit;

  kamfe_channel channel (
    .vinj   (vinj),
    .vth    (vth),
    .vblr   (vblr),
    .strobe (strobe),
    .settle (settle),
    .trim   (trim),
    .hit    (channel_hit),
    .shout  (shout)
  );

  kamfe_sequencer #(.FIRST_DELAY(FIRST_DELAY)) sequencer (
    .clock        (clock),
    .reset        (reset),
    .start        (start),
    .hit          (sequencer_hit),
    .count        (count),
    .period       (period),
    .width        (width),
    .window_open  (window_open),
    .window_close (window_close),
    .trim_in      (trim_in),
    .strobe       (strobe),
    .settle       (settle),
    .trim         (trim),
    .hits         (hits),
    .done         (done),
    .extra_hits   (extra_hits)
  );

  always begin
    #(CYCLE / 2);
    if (clock_running) clock = ~clock;
  end

  // Edges of one run
  int  strobe_rises = 0;
  int  channel_hits = 0;
  real first_rise   = -1.0;
  real start_time   = 0.0;
  real done_time    = 0.0;

  // Pulse height from the baseline at the first strobe, and the delay from each
  // strobe's rising edge to the channel's hit.
  real last_rise   = 0.0;
  real baseline    = 0.0;
  real peak        = 0.0;
  real latency_min = 0.0;
  real latency_max = 0.0;

  always @(posedge strobe) begin
    strobe_rises++;
    last_rise = $realtime;
    if (first_rise < 0.0) begin
      first_rise = $realtime;
      baseline   = shout;
      peak       = shout;
    end
  end

  always @(shout) if (first_rise >= 0.0 && shout > peak) peak = shout;

  always @(posedge channel_hit) begin
    channel_hits++;
    if ($realtime - last_rise < latency_min) latency_min = $realtime - last_rise;
    if ($realtime - last_rise > latency_max) latency_max = $realtime - last_rise;
  end

  // Checks
  int checks   = 0;
  int failures = 0;

  task automatic check(input string name, input logic condition);
    checks++;
    if (condition === 1'b1) begin
      $display("pass %s", name);
    end else begin
      failures++;
      $display("FAIL %s at %t (hits %0d, extra %0d, strobes %0d, channel hits %0d)",
               name, $time, hits, extra_hits, strobe_rises, channel_hits);
    end
  endtask

  // Run
  // Settings are applied while the sequencer is idle, then start is held for one
  // cycle. Three cycles later the restart has cleared the counts and done.
  task automatic run(input int strobes, input int cycles, input int high,
                     input int open, input int close);
    @(negedge clock);
    count        = 8'(strobes);
    period       = 16'(cycles);
    width        = 16'(high);
    window_open  = 16'(open);
    window_close = 16'(close);
    strobe_rises = 0;
    channel_hits = 0;
    first_rise   = -1.0;
    latency_min  = 1e12;
    latency_max  = -1.0;
    start        = 1'b1;
    start_time   = $realtime;
    @(negedge clock);
    start = 1'b0;
    repeat (2) @(negedge clock);
  endtask

  task automatic finish_run(input string name);
    real limit;
    limit = (FIRST_DELAY + int'(count) * int'(period) + 20) * CYCLE;
    fork
      wait (done === 1'b1);
      #(limit);
    join_any
    disable fork;
    done_time = $realtime;
    check({name, ": done within its run time"}, done === 1'b1);
  endtask

  // Bench hit in the middle of a cycle at a phase of the strobe that rose at rise.
  task automatic hit_at(input real rise, input int phase);
    #(rise + phase * CYCLE + CYCLE / 2 - $realtime);
    bench_hit = 1'b1;
    #20;
    bench_hit = 1'b0;
  endtask

  real rise;

  initial begin
    $timeformat(-6, 2, " us", 0);

    // Reset with the clock stopped
    #10 reset = 1'b1;
    #1;
    check("reset: settle high before any clock edge", settle === 1'b1);
    check("reset: trim follows trim_in before any clock edge", trim === 3'd3);
    check("reset: strobe, counts and done zero before any clock edge",
          hits === 8'd0 && extra_hits === 8'd0 && done === 1'b0 && strobe === 1'b0);

    // Release
    // The tester holds reset 0.5 ms after power-up with the clock running.
    clock_running = 1'b1;
    #500_000;
    @(negedge clock) reset = 1'b0;
    repeat (2) @(negedge clock);
    check("reset: settle low after release", settle === 1'b0);
    trim_in = 3'd6;
    repeat (2) @(negedge clock);
    check("reset: trim held after release", trim === 3'd3);
    #20_000;

    // One strobe hit twice, one missed
    // Detector charges of 19.5 fC on strobes 1, 2 and 4, and a second one on
    // strobe 2 after its first pulse is back below the threshold. Each charge
    // comes 1 ns after the strobe's edge, apart from the injector's own step.
    vinj = 0.0;
    run(4, 100, 50, 1, 95);
    @(posedge strobe) #1 channel.deposit(19.5);
    @(posedge strobe) #1 channel.deposit(19.5);
    #3000 channel.deposit(19.5);
    @(posedge strobe);
    @(posedge strobe) #1 channel.deposit(19.5);
    finish_run("double and miss");
    check("double and miss: channel fires four times", channel_hits == 4);
    check("double and miss: 3 of 4 strobes hit", hits === 8'd3);
    check("double and miss: one chatter hit", extra_hits === 8'd1);

    // 19.5 fC through the injector, after a restart
    vinj = 0.195;
    run(4, 100, 50, 1, 95);
    check("restart: hits cleared", hits === 8'd0);
    check("restart: extra hits cleared", extra_hits === 8'd0);
    check("restart: done cleared", done === 1'b0);
    finish_run("19.5 fC");
    check("19.5 fC: four strobes", strobe_rises == 4);
    check("19.5 fC: channel fires once a strobe", channel_hits == 4);
    check("19.5 fC: 4 of 4 strobes hit", hits === 8'd4);
    check("19.5 fC: no chatter", extra_hits === 8'd0);
    $display("19.5 fC: peak %.1f mV above the baseline, hit %.2f to %.2f us after the strobe",
             1e3 * (peak - baseline), 1e-3 * latency_min, 1e-3 * latency_max);
    check("19.5 fC: peak 78 to 117 mV, 4 to 6 mV/fC",
          peak - baseline >= 0.078 && peak - baseline <= 0.117);
    check("19.5 fC: hit 0.1 to 1.5 us after each strobe rises",
          latency_min >= 100.0 && latency_max <= 1500.0);

    // 6.5 fC through the injector
    vinj = 0.065;
    run(4, 100, 50, 1, 95);
    finish_run("6.5 fC");
    check("6.5 fC: four strobes", strobe_rises == 4);
    check("6.5 fC: channel quiet", channel_hits == 0);
    check("6.5 fC: 0 of 4 strobes hit", hits === 8'd0);
    check("6.5 fC: no chatter", extra_hits === 8'd0);
    $display("6.5 fC: peak %.1f mV above the baseline", 1e3 * (peak - baseline));
    check("6.5 fC: peak 26 to 39 mV, 4 to 6 mV/fC",
          peak - baseline >= 0.026 && peak - baseline <= 0.039);

    // Hits before and after the window
    // The window runs from 1.5 to 6 us. A 19.5 fC charge at the strobe crosses the
    // threshold about 0.6 us later, before it; one 6.5 us after the strobe crosses
    // after it; one 2 us after the strobe is inside.
    vinj = 0.0;
    run(3, 100, 50, 15, 60);
    @(posedge strobe) #1 channel.deposit(19.5);
    @(posedge strobe);
    #6500 channel.deposit(19.5);
    @(posedge strobe);
    #2000 channel.deposit(19.5);
    finish_run("outside the window");
    check("outside the window: channel fires three times", channel_hits == 3);
    check("outside the window: only the hit inside counts", hits === 8'd1);
    check("outside the window: early and late hits are no chatter", extra_hits === 8'd0);

    // Window limits to the cycle
    // Bench hits one cycle before the window, on its first and last cycles, and one
    // cycle after it, one a strobe; the count is read before each next strobe.
    run(4, 100, 50, 15, 60);
    @(posedge strobe) rise = $realtime;
    hit_at(rise, 14);
    @(posedge strobe) rise = $realtime;
    check("window limits: hit one cycle before the window not counted", hits === 8'd0);
    hit_at(rise, 15);
    @(posedge strobe) rise = $realtime;
    check("window limits: hit on the window's first cycle counted", hits === 8'd1);
    hit_at(rise, 59);
    @(posedge strobe) rise = $realtime;
    check("window limits: hit on the window's last cycle counted", hits === 8'd2);
    hit_at(rise, 60);
    finish_run("window limits");
    check("window limits: hit one cycle after the window not counted", hits === 8'd2);
    check("window limits: no chatter", extra_hits === 8'd0);

    // Count of 0
    vinj = 0.195;
    run(0, 100, 50, 1, 95);
    finish_run("count 0");
    check("count 0: done after the first delay",
          done_time - start_time <= (FIRST_DELAY + 5) * CYCLE);
    check("count 0: no strobe", strobe_rises == 0);
    check("count 0: no hits", hits === 8'd0 && extra_hits === 8'd0);

    // Period shorter than the width
    // The strobe never falls between periods, so the injector fires once; the run
    // still lasts four periods and counts that one pulse once.
    run(4, 30, 50, 1, 25);
    finish_run("period below width");
    check("period below width: run lasts four periods",
          first_rise >= 0.0 && done_time - first_rise == 4 * 30 * CYCLE);
    check("period below width: strobe rises once and is low at done",
          strobe_rises == 1 && strobe === 1'b0);
    check("period below width: the one pulse counted once",
          channel_hits == 1 && hits === 8'd1 && extra_hits === 8'd0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Time limit
  // A run that stops the sequence ends here with its failure counted.
  initial begin
    #3_000_000;
    checks++;
    failures++;
    $display("FAIL bench within 3 ms");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
