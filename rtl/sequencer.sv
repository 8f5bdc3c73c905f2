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

  // gray sequence, so each transition changes one state bit
  typedef enum logic [1:0] {
    SLEEP = 2'b00,
    WAKE  = 2'b01,
    ARMED = 2'b11,
    DRAIN = 2'b10
  } state_t;

  localparam int COUNT_BITS = (SETTLE > 1) ? $clog2(SETTLE) : 1;
  localparam logic [COUNT_BITS-1:0] COUNT_START = COUNT_BITS'(SETTLE - 1);

  logic [1:0] reset_sync;
  logic reset_n;
  logic en_sync;
  logic [COUNT_BITS-1:0] count;
  state_t state_next;

  // Synthesis must keep this encoding. A recoded state register lets en_sync reach several
  // flops, and a late en_sync can then leave them in a state with no way out.
  (* fsm_encoding = "none" *) state_t state;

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

  // The settle count is loaded on every clock asleep rather than on the way into WAKE,
  // so that en_sync reaches state[0] alone.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= SLEEP;
      count <= COUNT_START;
    end else begin
      state <= state_next;
      if (state == SLEEP) begin
        count <= COUNT_START;
      end else if (count != '0) begin
        count <= count - 1'b1;
      end
    end
  end

  // decoded outputs, free of glitches because one state bit changes at a time
  assign sleep = (state == SLEEP);
  assign arm = (state == ARMED);

endmodule
