`timescale 1ns/1ps

// Sequencer as ngspice's d_cosim sees it: one input vector and one output
// vector, with the run settings of the channel bench fixed inside. The trim
// code comes in through the input vector, from bench sources.
// A 19.5 fC pulse crosses the 13 fC threshold about 0.5 us after the strobe and a
// 66 fC pulse about 0.2 us after it, so the window opens after one cycle.
module kamfe_sequencer_cosim #(
  parameter int COUNT        = 4,
  parameter int PERIOD       = 100,
  parameter int WIDTH        = 50,
  parameter int WINDOW_OPEN  = 1,
  parameter int WINDOW_CLOSE = 95
) (
  input  wire [6:0]  inputs,
  output wire [21:0] outputs
);

  // d_cosim maps the first node of each vector to its most significant bit.
  wire       clock;
  wire       reset;
  wire       start;
  wire       hit;
  wire [2:0] trim_in;
  wire       strobe;
  wire       settle;
  wire [2:0] trim;
  wire [7:0] hits;
  wire       done;
  wire [7:0] extra_hits;

  assign {clock, reset, start, hit, trim_in} = inputs;

  kamfe_sequencer sequencer (
    .clock        (clock),
    .reset        (reset),
    .start        (start),
    .hit          (hit),
    .count        (8'(COUNT)),
    .period       (16'(PERIOD)),
    .width        (16'(WIDTH)),
    .window_open  (16'(WINDOW_OPEN)),
    .window_close (16'(WINDOW_CLOSE)),
    .trim_in      (trim_in),
    .strobe       (strobe),
    .settle       (settle),
    .trim         (trim),
    .hits         (hits),
    .done         (done),
    .extra_hits   (extra_hits)
  );

  assign outputs = {strobe, settle, trim, hits, done, extra_hits};

endmodule
