`timescale 1ns/1ps

// Test sequencer for the kamfe readout channel. After a start it waits
// FIRST_DELAY cycles, then fires count strobes. A strobe counts as hit when at
// least one discriminator hit arrives inside the window after its rising edge,
// and further hits in the same window are counted apart as extra hits, so a
// channel that fires twice on one pulse can never make up for a missed pulse.
module kamfe_sequencer #(
  parameter int FIRST_DELAY = 200
) (
  input  logic        clock,
  input  logic        reset,
  input  logic        start,
  input  logic        hit,
  input  logic [7:0]  count,
  input  logic [15:0] period,
  input  logic [15:0] width,
  input  logic [15:0] window_open,
  input  logic [15:0] window_close,
  input  logic [2:0]  trim_in,
  output logic        strobe,
  output logic        settle,
  output logic [2:0]  trim,
  output logic [7:0]  hits,
  output logic        done,
  output logic [7:0]  extra_hits
);

  localparam int DELAY_BITS = $clog2(FIRST_DELAY + 1);

  typedef enum logic [1:0] {IDLE, WAIT, RUN, FINISHED} state_t;

  state_t                state;
  logic [DELAY_BITS-1:0] delay;
  logic [15:0]           phase;
  logic [7:0]            pulse;
  logic                  start_q;
  logic                  start_prev;
  logic                  start_rise;

  // Settle and trim
  // Both follow reset without a clock edge, so the fast modes and the trim
  // switches have defined levels from the moment reset is asserted, with the
  // clock stopped. The held trim code is loaded on the first clock edge after
  // release, the edge on which settle falls.
  logic       settle_hold;
  logic [2:0] trim_hold;

  always_ff @(posedge clock or posedge reset)
    if (reset) settle_hold <= 1'b1;
    else       settle_hold <= 1'b0;

  always_ff @(posedge clock)
    if (reset || settle_hold) trim_hold <= trim_in;

  assign settle = reset | settle_hold;
  assign trim   = settle ? trim_in : trim_hold;

  // Start edge
  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      start_q    <= 1'b0;
      start_prev <= 1'b0;
    end else begin
      start_q    <= start;
      start_prev <= start_q;
    end

  assign start_rise = start_q & ~start_prev;

  // Hit capture
  // A toggle flop clocked by hit catches discriminator pulses shorter than a
  // clock period and needs no clear path back from the clock domain; two hits
  // closer than about three clock cycles can merge.
  logic       hit_toggle;
  logic [2:0] hit_sync;
  logic       hit_seen;

  always_ff @(posedge hit or posedge reset)
    if (reset) hit_toggle <= 1'b0;
    else       hit_toggle <= ~hit_toggle;

  always_ff @(posedge clock or posedge reset)
    if (reset) hit_sync <= 3'b000;
    else       hit_sync <= {hit_sync[1:0], hit_toggle};

  assign hit_seen = hit_sync[1] ^ hit_sync[2];

  // Phase delay to match the synchroniser
  logic [15:0] phase_delayed [2];
  logic [1:0]  running_delayed;

  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      phase_delayed[0] <= '0;
      phase_delayed[1] <= '0;
      running_delayed  <= 2'b00;
    end else begin
      phase_delayed[0] <= phase;
      phase_delayed[1] <= phase_delayed[0];
      running_delayed  <= {running_delayed[0], state == RUN};
    end

  logic in_window;
  logic period_start;

  assign in_window = running_delayed[1]
                   && phase_delayed[1] >= window_open
                   && phase_delayed[1] <  window_close;

  assign period_start = running_delayed[1] && phase_delayed[1] == 16'd0;

  // Strobe sequence
  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      state  <= IDLE;
      delay  <= '0;
      phase  <= '0;
      pulse  <= '0;
      strobe <= 1'b0;
      done   <= 1'b0;
    end else begin
      case (state)
        IDLE, FINISHED:
          if (start_rise) begin
            state <= WAIT;
            delay <= '0;
            done  <= 1'b0;
          end
        WAIT:
          if (delay == DELAY_BITS'(FIRST_DELAY - 1)) begin
            if (count == 8'd0) begin
              state <= FINISHED;
              done  <= 1'b1;
            end else begin
              state  <= RUN;
              phase  <= '0;
              pulse  <= '0;
              strobe <= width != 16'd0;
            end
          end else begin
            delay <= delay + 1'b1;
          end
        RUN:
          // Periods of 0 and 1 both run as one cycle.
          if (17'(phase) + 17'd1 >= 17'(period)) begin
            if (pulse == count - 8'd1) begin
              state  <= FINISHED;
              strobe <= 1'b0;
              done   <= 1'b1;
            end else begin
              pulse  <= pulse + 8'd1;
              phase  <= '0;
              strobe <= width != 16'd0;
            end
          end else begin
            phase  <= phase + 16'd1;
            strobe <= 17'(phase) + 17'd1 < 17'(width);
          end
        default:
          state <= IDLE;
      endcase
    end

  // Hit count
  // Each strobe's flag is cleared on the first cycle of its period, which the
  // window shares when window_open is 0, so a hit on that cycle counts as the
  // strobe's first whatever the flag still holds.
  logic window_hit;
  logic strobe_counted;
  logic first_hit;
  logic clear_counts;

  assign window_hit   = hit_seen && in_window;
  assign first_hit    = window_hit && (period_start || !strobe_counted);
  assign clear_counts = start_rise && (state == IDLE || state == FINISHED);

  always_ff @(posedge clock or posedge reset)
    if (reset)
      strobe_counted <= 1'b0;
    else if (clear_counts)
      strobe_counted <= 1'b0;
    else if (period_start)
      strobe_counted <= window_hit;
    else if (window_hit)
      strobe_counted <= 1'b1;

  always_ff @(posedge clock or posedge reset)
    if (reset)
      hits <= 8'd0;
    else if (clear_counts)
      hits <= 8'd0;
    else if (first_hit && hits != 8'hFF)
      hits <= hits + 8'd1;

  always_ff @(posedge clock or posedge reset)
    if (reset)
      extra_hits <= 8'd0;
    else if (clear_counts)
      extra_hits <= 8'd0;
    else if (window_hit && !first_hit && extra_hits != 8'hFF)
      extra_hits <= extra_hits + 8'd1;

endmodule
