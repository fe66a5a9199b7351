`timescale 1ns/1ps

module kamfe_sequencer_tb;

  localparam real CYCLE = 100.0;

  logic        clock = 1'b0;
  logic        reset = 1'b0;
  logic        start = 1'b0;
  logic        hit   = 1'b0;
  logic [7:0]  count        = 8'd4;
  logic [15:0] period       = 16'd100;
  logic [15:0] width        = 16'd50;
  logic [15:0] window_open  = 16'd5;
  logic [15:0] window_close = 16'd60;
  logic [2:0]  trim_in      = 3'b101;
  logic        strobe;
  logic        settle;
  logic [2:0]  trim;
  logic [7:0]  hits;
  logic        done;
  logic [7:0]  extra_hits;

  int passed = 0;
  int failed = 0;

  kamfe_sequencer sequencer (.*);

  always #(CYCLE / 2) clock = ~clock;

  task automatic check(input string name, input logic condition);
    if (condition === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("MISS %s at %0t", name, $time);
    end
  endtask

  // Strobe edges
  int  strobe_rises = 0;
  real first_rise   = -1.0;
  real last_rise    = 0.0;
  real last_fall    = 0.0;

  always @(posedge strobe) begin
    strobe_rises++;
    last_rise = $realtime;
    if (first_rise < 0.0) first_rise = $realtime;
  end

  always @(negedge strobe) last_fall = $realtime;

  // Hit pulse at a phase of the current strobe
  // Pulses are 20 ns wide, shorter than a clock period, and land mid-cycle.
  task automatic hit_at(input real strobe_rise, input int phase);
    #(strobe_rise + phase * CYCLE + CYCLE / 2 - $realtime);
    hit = 1'b1;
    #20;
    hit = 1'b0;
  endtask

  real start_time;
  real strobe_time;
  real done_time;

  initial begin
    // Reset
    // Raise reset after time zero, since the hit flop is reset only by an edge.
    #10 reset = 1'b1;
    #1;
    check("settle high before any clock edge", settle === 1'b1);
    check("trim follows trim_in before any clock edge", trim === 3'b101);
    check("every output known before any clock edge",
          !$isunknown({strobe, settle, trim, hits, done, extra_hits}));
    check("counts zero before any clock edge", hits === 8'd0 && extra_hits === 8'd0);
    repeat (3) @(posedge clock);
    #1;
    check("settle high in reset", settle == 1'b1);
    check("strobe low in reset", strobe == 1'b0);
    check("done low in reset", done == 1'b0);
    @(negedge clock);
    reset = 1'b0;
    @(negedge clock);
    check("settle low after reset", settle == 1'b0);
    check("strobe low after reset", strobe == 1'b0);
    check("trim captured in reset", trim == 3'b101);
    trim_in = 3'b010;
    repeat (5) @(negedge clock);
    check("trim held after reset", trim == 3'b101);
    check("strobe low while idle", strobe == 1'b0);

    // Start
    start = 1'b1;
    start_time = $realtime;
    @(negedge clock);
    start = 1'b0;

    // Hits per strobe
    @(posedge strobe);
    strobe_time = $realtime;
    hit_at(strobe_time, 10);                  // inside
    hit_at(strobe_time, 30);                  // inside, extra
    hit_at(strobe_time + 100 * CYCLE, 2);     // before open
    hit_at(strobe_time + 200 * CYCLE, 59);    // last inside cycle
    hit_at(strobe_time + 200 * CYCLE, 70);    // after close
    hit_at(strobe_time + 300 * CYCLE, 5);     // first inside cycle

    // Done
    wait (done === 1'b1);
    done_time = $realtime;
    check("first delay at least 200 cycles",
          first_rise - start_time >= 200 * CYCLE);
    check("four strobes", strobe_rises == 4);
    check("strobe width 50 cycles", last_fall - last_rise == 50 * CYCLE);
    check("done after last period", done_time - first_rise == 400 * CYCLE);
    check("one hit per strobe inside window", hits == 8'd3);
    check("second hit of a strobe counted apart", extra_hits == 8'd1);
    repeat (20) @(negedge clock);
    check("done holds", done == 1'b1);
    check("no strobe after done", strobe_rises == 4 && strobe == 1'b0);

    // Restart clears done
    start = 1'b1;
    repeat (3) @(negedge clock);
    start = 1'b0;
    check("done cleared by start", done == 1'b0);
    check("hits cleared by start", hits == 8'd0);
    check("extra hits cleared by start", extra_hits == 8'd0);

    // Double hit then a miss
    // The second strobe's window stays empty, so its miss must show even though
    // the first strobe fired twice.
    strobe_rises = 0;
    @(posedge strobe);
    strobe_time = $realtime;
    hit_at(strobe_time, 20);
    hit_at(strobe_time, 40);
    hit_at(strobe_time + 200 * CYCLE, 20);
    hit_at(strobe_time + 300 * CYCLE, 59);
    wait (done === 1'b1);
    check("four strobes again", strobe_rises == 4);
    check("double hit does not cover a miss", hits == 8'd3);
    check("one extra hit", extra_hits == 8'd1);

    // Chatter on every strobe
    start = 1'b1;
    repeat (3) @(negedge clock);
    start = 1'b0;
    @(posedge strobe);
    strobe_time = $realtime;
    for (int pulse = 0; pulse < 4; pulse++) begin
      hit_at(strobe_time + pulse * 100 * CYCLE, 5);
      hit_at(strobe_time + pulse * 100 * CYCLE, 25);
      hit_at(strobe_time + pulse * 100 * CYCLE, 45);
    end
    wait (done === 1'b1);
    check("each strobe counted once", hits == 8'd4);
    check("two extra hits per strobe", extra_hits == 8'd8);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #(3000 * CYCLE);
    failed++;
    $display("MISS timeout at %0t", $time);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
