`timescale 1ns/1ps

// Reset of the sequencer with its clock stopped: no clock edge ever comes.
// One copy holds the clock low and one holds it high. Every output bit is
// sampled right after reset rises, after trim_in changes in reset, after a
// 0.5 ms hold and after the release; a bit unknown at any sample counts once.
module kamfe_reset_tb;

  localparam int OUTPUTS = 22;

  logic       reset   = 1'b0;
  logic       start   = 1'b0;
  logic       hit     = 1'b0;
  logic [2:0] trim_in = 3'b101;

  // Run settings
  // Left unknown, since a tester may set them only after reset.
  logic [7:0]  count        = 'x;
  logic [15:0] period       = 'x;
  logic [15:0] width        = 'x;
  logic [15:0] window_open  = 'x;
  logic [15:0] window_close = 'x;

  logic clock_low  = 1'b0;
  logic clock_high = 1'b1;

  logic [OUTPUTS-1:0] outputs_low;
  logic [OUTPUTS-1:0] outputs_high;

  kamfe_sequencer sequencer_low (
    .clock        (clock_low),
    .reset        (reset),
    .start        (start),
    .hit          (hit),
    .count        (count),
    .period       (period),
    .width        (width),
    .window_open  (window_open),
    .window_close (window_close),
    .trim_in      (trim_in),
    .strobe       (outputs_low[21]),
    .settle       (outputs_low[20]),
    .trim         (outputs_low[19:17]),
    .hits         (outputs_low[16:9]),
    .done         (outputs_low[8]),
    .extra_hits   (outputs_low[7:0])
  );

  kamfe_sequencer sequencer_high (
    .clock        (clock_high),
    .reset        (reset),
    .start        (start),
    .hit          (hit),
    .count        (count),
    .period       (period),
    .width        (width),
    .window_open  (window_open),
    .window_close (window_close),
    .trim_in      (trim_in),
    .strobe       (outputs_high[21]),
    .settle       (outputs_high[20]),
    .trim         (outputs_high[19:17]),
    .hits         (outputs_high[16:9]),
    .done         (outputs_high[8]),
    .extra_hits   (outputs_high[7:0])
  );

  function automatic string bit_name(input int index);
    if (index == 21) return "strobe";
    if (index == 20) return "settle";
    if (index >= 17) return $sformatf("trim[%0d]", index - 17);
    if (index >= 9)  return $sformatf("hits[%0d]", index - 9);
    if (index == 8)  return "done";
    return $sformatf("extra_hits[%0d]", index);
  endfunction

  logic [OUTPUTS-1:0] unknown_low  = '0;
  logic [OUTPUTS-1:0] unknown_high = '0;

  task automatic sample(input string moment);
    for (int index = 0; index < OUTPUTS; index++) begin
      if ($isunknown(outputs_low[index]) && !unknown_low[index]) begin
        unknown_low[index] = 1'b1;
        $display("unknown %s, clock low, %s", bit_name(index), moment);
      end
      if ($isunknown(outputs_high[index]) && !unknown_high[index]) begin
        unknown_high[index] = 1'b1;
        $display("unknown %s, clock high, %s", bit_name(index), moment);
      end
    end
  endtask

  initial begin
    // Raise reset after time zero, since the flops are reset only by an edge.
    #10 reset = 1'b1;
    #1 sample("1 ns after reset rises");
    trim_in = 3'b010;
    #1 sample("1 ns after trim_in changes in reset");
    #500_000 sample("after 0.5 ms in reset");
    reset = 1'b0;
    #1 sample("1 ns after reset falls");
    #1000 sample("1 us after reset falls");

    $display("unknown_bits = %0d", $countones(unknown_low) + $countones(unknown_high));
    $finish;
  end

endmodule
