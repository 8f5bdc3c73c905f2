`timescale 1ns / 1ps

module sequencer #(
  parameter int SETTLE = 1
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic sleep,
  output logic arm
);

  typedef enum logic [1:0] {
    SLEEP = 2'd0,
    WAKE  = 2'd1,
    ARMED = 2'd2,
    DRAIN = 2'd3
  } state_t;

  localparam int COUNT_BITS = (SETTLE > 1) ? $clog2(SETTLE) : 1;

  logic [1:0] reset_sync;
  logic reset_n;
  logic en_sync;
  state_t state;
  state_t state_next;
  logic [COUNT_BITS-1:0] count;

  // reset synchroniser: asserts at once, releases on the second clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync <= 2'b00;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
    end
  end

  assign reset_n = reset_sync[1];

  // The first en stage has no reset, so en is sampled on the clock that releases
  // reset and a wake-up costs no extra cycle. The state register is the second stage.
  always_ff @(posedge clk) begin
    en_sync <= en;
  end

  // next state
  always_comb begin
    state_next = state;
    case (state)
      SLEEP: if (en_sync) state_next = WAKE;
      WAKE:  if (count == '0) state_next = ARMED;
      ARMED: if (!en_sync) state_next = DRAIN;
      DRAIN: state_next = SLEEP;
      default: state_next = SLEEP;
    endcase
  end

  // state, settle count and registered outputs
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= SLEEP;
      count <= '0;
      sleep <= 1'b1;
      arm <= 1'b0;
    end else begin
      state <= state_next;
      if (state_next == WAKE && state != WAKE) begin
        count <= COUNT_BITS'(SETTLE - 1);
      end else if (count != '0) begin
        count <= count - 1'b1;
      end
      sleep <= (state_next == SLEEP);
      arm <= (state_next == ARMED);
    end
  end

endmodule
