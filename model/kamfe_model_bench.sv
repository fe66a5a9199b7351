`timescale 1ns/1ps

// Runs of the channel model for bench/model.py and its tests. With +mode=peak it deposits
// +charge_fc and prints the peak above the baseline. With +mode=rest it prints the mean and
// rms of shout over 2 ms without a charge. With +mode=scurve the sequencer fires +events
// strobes at each of +levels injector levels from +vinj_low_mv in steps of +vinj_step_mv,
// and prints its hit and extra counts for each level.
module kamfe_model_bench;

  localparam real CLOCK_NS = 100.0;

  real  vinj;
  real  vth;
  real  vblr;
  logic strobe;
  logic settle;
  logic [2:0] trim;
  logic hit;
  real  shout;

  logic clock;
  logic reset;
  logic start;
  logic [7:0] count;
  logic [7:0] hits;
  logic [7:0] extra_hits;
  logic done;
  logic sequencer_strobe;
  logic sequencer_settle;
  logic [2:0] sequencer_trim;
  logic [2:0] trim_in;
  bit   use_sequencer;

  kamfe_channel channel (
    .vinj(vinj), .vth(vth), .vblr(vblr), .strobe(strobe), .settle(settle), .trim(trim),
    .hit(hit), .shout(shout)
  );

  // Settings of the channel bench: period 100, width 50, window 1 to 95 cycles
  kamfe_sequencer sequencer (
    .clock(clock), .reset(reset), .start(start), .hit(hit), .count(count),
    .period(16'd100), .width(16'd50), .window_open(16'd1), .window_close(16'd95),
    .trim_in(trim_in), .strobe(sequencer_strobe), .settle(sequencer_settle),
    .trim(sequencer_trim), .hits(hits), .done(done), .extra_hits(extra_hits)
  );

  assign strobe = use_sequencer ? sequencer_strobe : 1'b0;
  assign settle = use_sequencer ? sequencer_settle : 1'b0;
  assign trim = use_sequencer ? sequencer_trim : trim_in;

  initial clock = 1'b0;
  always #(CLOCK_NS / 2) clock = ~clock;

  // Peak of one charge
  task automatic peak_run();
    real charge_fc;
    real baseline;
    real top;
    real top_at;
    if (!$value$plusargs("charge_fc=%f", charge_fc)) $fatal(1, "model bench: no +charge_fc");
    #5000;
    baseline = shout;
    top = shout;
    top_at = $realtime;
    channel.deposit(charge_fc);
    repeat (1000) begin
      #10;
      if (shout > top) begin
        top = shout;
        top_at = $realtime;
      end
    end
    $display("peak_mv = %.6f", (top - baseline) * 1e3);
    $display("peak_time_us = %.6f", (top_at - 5000.0) * 1e-3);
    $display("baseline_mv = %.6f", baseline * 1e3);
  endtask

  // Baseline and its noise
  task automatic rest_run();
    real reference;
    real total;
    real squares;
    int  samples;
    #20000;
    reference = vblr;
    total = 0.0;
    squares = 0.0;
    samples = 0;
    repeat (100000) begin
      #20;
      total += shout - reference;
      squares += (shout - reference) ** 2;
      samples++;
    end
    $display("mean_mv = %.6f", (reference + total / samples) * 1e3);
    $display("rms_mv = %.6f", $sqrt(squares / samples - (total / samples) ** 2) * 1e3);
  endtask

  // S-curve through the sequencer
  task automatic scurve_run();
    real vinj_low_mv;
    real vinj_step_mv;
    int  levels;
    int  events;
    if (!$value$plusargs("vinj_low_mv=%f", vinj_low_mv)) $fatal(1, "model bench: no +vinj_low_mv");
    if (!$value$plusargs("vinj_step_mv=%f", vinj_step_mv)) $fatal(1, "model bench: no +vinj_step_mv");
    if (!$value$plusargs("levels=%d", levels)) $fatal(1, "model bench: no +levels");
    if (!$value$plusargs("events=%d", events)) $fatal(1, "model bench: no +events");
    if (events < 1 || events > 255) $fatal(1, "model bench: %0d events, not 1 to 255", events);
    count = 8'(events);
    use_sequencer = 1;

    // Reset holds the restorer in its fast mode for 50 us.
    reset = 1'b1;
    #50000;
    @(negedge clock) reset = 1'b0;
    #20000;

    for (int level = 0; level < levels; level++) begin
      vinj = (vinj_low_mv + level * vinj_step_mv) * 1e-3;
      @(negedge clock) start = 1'b1;
      @(negedge clock) start = 1'b0;
      @(posedge done);
      @(negedge clock);
      $display("level %0d vinj_mv = %.6f hits = %0d extra = %0d", level, vinj * 1e3, hits, extra_hits);
    end
  endtask

  initial begin
    string mode;
    int    code;
    vinj = 0.0;
    vblr = 0.15;
    vth = 0.215;
    reset = 1'b0;
    start = 1'b0;
    count = 8'd0;
    use_sequencer = 0;
    if ($value$plusargs("vth_mv=%f", vth)) vth = vth * 1e-3;
    if (!$value$plusargs("trim=%d", code)) code = 3;
    trim_in = 3'(code);
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model bench: no +mode");
    if (mode == "peak") peak_run();
    else if (mode == "rest") rest_run();
    else if (mode == "scurve") scurve_run();
    else $fatal(1, "model bench: unknown mode %s", mode);
    $finish;
  end

endmodule
