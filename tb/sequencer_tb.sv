`timescale 1ns / 1ps

module sequencer_tb #(
  parameter int SETTLE = 1
);

  localparam real PERIOD_NS = 10.0;
  localparam real TRIGGER_DELAY_NS = 5.0;
  localparam real TRIGGER_HIGH_NS = 2.5;
  localparam real WAKE_LIMIT_NS = 50.0;
  localparam real TOLERANCE_NS = 0.001;
  localparam real VPP_MIN_MV = 60.0;

  // Outputs are checked 50 ps after reset is asserted, to leave room for gate delays in a
  // netlist run.
  localparam real RESET_CHECK_NS = 0.05;

  typedef enum logic [1:0] {
    ASLEEP,
    WAKING,
    ARMED,
    DRAINING
  } phase_t;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic trig = 1'b0;
  logic [3:0] code = 4'd8;
  logic sleep;
  logic arm;
  logic delayed;
  logic pulse;
  real pulse_vpp_mv;

  int failures = 0;

  // a synthesised netlist has no parameters
  sequencer
`ifndef GATE_LEVEL
    #(.SETTLE(SETTLE))
`endif
    dut (
    .clk(clk),
    .rst_n(rst_n),
    .en(en),
    .sleep(sleep),
    .arm(arm)
  );

  channel_model model (
    .trig(trig),
    .code(code),
    .sleep(sleep),
    .arm(arm),
    .delayed(delayed),
    .pulse(pulse),
    .pulse_vpp_mv(pulse_vpp_mv)
  );

  function automatic void fail(input string message);
    failures++;
    $display("fail at %.3f ns: %s", $realtime, message);
  endfunction

  // clock, trigger and code
  always #(PERIOD_NS / 2.0) clk = ~clk;

  always @(posedge clk) begin
    #(TRIGGER_DELAY_NS) trig = 1'b1;
    #(TRIGGER_HIGH_NS) trig = 1'b0;
  end

  // 7 is odd, so the code walks through all 16 values
  always @(posedge clk) code <= code + 4'd7;

  // expected sequence
  phase_t expected = ASLEEP;
  logic en_seen = 1'b0;
  int settle_left = 0;

  always @(posedge clk) en_seen <= en;

  int release_clocks = 0;

  // like the sequencer, the model stays in reset for two clocks after rst_n rises
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      expected <= ASLEEP;
      settle_left <= 0;
      release_clocks <= 0;
    end else if (release_clocks < 2) begin
      release_clocks <= release_clocks + 1;
    end else begin
      case (expected)
        ASLEEP: begin
          if (en_seen) begin
            expected <= WAKING;
            settle_left <= SETTLE;
          end
        end
        WAKING: begin
          settle_left <= settle_left - 1;
          if (settle_left == 1) expected <= ARMED;
        end
        ARMED: if (!en_seen) expected <= DRAINING;
        DRAINING: expected <= ASLEEP;
        default: expected <= ASLEEP;
      endcase
    end
  end

  // outputs against the expected sequence, mid-cycle
  always @(negedge clk) begin
    if (sleep !== (expected == ASLEEP) || arm !== (expected == ARMED)) begin
      fail($sformatf("sleep %b arm %b while %s", sleep, arm, expected.name()));
    end
  end

  // pulse of each trigger
  logic window_armed = 1'b0;
  int window_pulses = 0;
  real window_start_ns = 0.0;
  real window_centre_ns = 0.0;
  real window_vpp_mv = 0.0;
  real pulse_rise_ns = 0.0;
  real pulse_centre_ns;
  real en_rise_ns = 0.0;
  real first_good_ns = -1.0;

  function automatic void close_window();
    int wanted;
    wanted = window_armed ? 1 : 0;
    if (window_pulses != wanted) begin
      fail($sformatf("trigger at %.3f ns gave %0d pulses, %0d expected", window_start_ns,
                     window_pulses, wanted));
    end
  endfunction

  always @(posedge trig) begin
    close_window();
    window_armed = (expected == ARMED);
    window_pulses = 0;
    window_start_ns = $realtime;
    window_centre_ns = $realtime + (model.delay_ps(code) + model.latency_ps) / 1000.0;
    window_vpp_mv = 0.0;
  end

  always @(posedge pulse) begin
    window_pulses++;
    pulse_rise_ns = $realtime;
  end

  always @(pulse_vpp_mv) begin
    if (pulse_vpp_mv > window_vpp_mv) window_vpp_mv = pulse_vpp_mv;
  end

  always @(negedge pulse) begin
    pulse_centre_ns = (pulse_rise_ns + $realtime) / 2.0;
    if (window_armed && window_pulses == 1) begin
      if (pulse_centre_ns - window_centre_ns > TOLERANCE_NS
          || window_centre_ns - pulse_centre_ns > TOLERANCE_NS) begin
        fail($sformatf("pulse centre %.4f ns, model gives %.4f ns", pulse_centre_ns,
                       window_centre_ns));
      end
      if (window_vpp_mv >= VPP_MIN_MV) begin
        if (first_good_ns < 0.0) first_good_ns = pulse_centre_ns;
      end else begin
        fail("armed pulse out of spec");
      end
    end
  end

  // stimulus
  task automatic raise_en(input real phase_ns);
    @(posedge clk);
    #(phase_ns);
    en = 1'b1;
    en_rise_ns = $realtime;
    first_good_ns = -1.0;
  endtask

  task automatic lower_en(input real phase_ns);
    @(posedge clk);
    #(phase_ns);
    en = 1'b0;
  endtask

  task automatic idle(input int clocks);
    repeat (clocks) @(posedge clk);
  endtask

  // en must be held for longer than the wake limit
  task automatic check_wake();
    #(WAKE_LIMIT_NS - ($realtime - en_rise_ns) + 1.0);
    if (first_good_ns < 0.0) begin
      fail($sformatf("no in-spec pulse within %.0f ns of en at %.3f ns", WAKE_LIMIT_NS,
                     en_rise_ns));
    end else if (first_good_ns - en_rise_ns > WAKE_LIMIT_NS) begin
      fail($sformatf("first in-spec pulse %.3f ns after en", first_good_ns - en_rise_ns));
    end
  endtask

  task automatic burst(input real phase_ns, input int clocks);
    raise_en(phase_ns);
    check_wake();
    idle(clocks);
    lower_en(phase_ns);
  endtask

  task automatic glitch_en(input logic level, input real phase_ns, input real width_ns);
    @(posedge clk);
    #(phase_ns);
    en = level;
    #(width_ns);
    en = !level;
  endtask

  task automatic reset_at(input real phase_ns);
    @(posedge clk);
    #(phase_ns);
    rst_n = 1'b0;
    #(RESET_CHECK_NS);
    if (sleep !== 1'b1 || arm !== 1'b0) begin
      fail($sformatf("sleep %b arm %b just after reset", sleep, arm));
    end
  endtask

  task automatic release_reset(input real phase_ns);
    @(posedge clk);
    #(phase_ns);
    rst_n = 1'b1;
  endtask

  real release_phases_ns [4] = '{0.5, 3.0, 7.0, 9.9};

  initial begin
    // power-up
    rst_n = 1'b0;
    idle(3);
    release_reset(3.0);
    idle(4);

    // bursts with en at several phases of the clock, 0.5 ns being the slowest
    burst(0.5, 6);
    idle(4);
    burst(2.5, 3);
    idle(4);
    burst(5.0, 3);
    idle(4);
    burst(7.3, 3);
    idle(4);
    burst(9.9, 3);
    idle(4);

    // en dropped before and during WAKE, seen high once and twice
    glitch_en(1'b1, 0.5, 12.0);
    idle(6);
    glitch_en(1'b1, 0.5, 22.0);
    idle(6);

    // en dropped while armed, one clock after arm rises
    raise_en(0.5);
    idle(3);
    lower_en(0.5);
    idle(6);

    // en back within one clock, between two edges and across one
    raise_en(0.5);
    check_wake();
    glitch_en(1'b0, 2.0, 6.0);
    idle(2);
    glitch_en(1'b0, 7.0, 6.0);
    en_rise_ns = $realtime;
    first_good_ns = -1.0;
    check_wake();
    lower_en(0.5);
    idle(4);
    glitch_en(1'b1, 2.0, 6.0);
    idle(4);
    glitch_en(1'b1, 7.0, 6.0);
    idle(6);

    // reset asserted while armed, en still high
    raise_en(0.5);
    check_wake();
    reset_at(2.0);
    idle(3);
    lower_en(1.0);
    idle(2);
    release_reset(3.0);
    idle(6);

    // reset asserted while waking
    raise_en(0.5);
    idle(1);
    reset_at(6.3);
    lower_en(1.0);
    idle(2);
    release_reset(3.0);
    idle(6);

    // reset released with en high, at several phases of the clock
    foreach (release_phases_ns[i]) begin
      raise_en(0.5);
      check_wake();
      reset_at(4.0);
      idle(2);
      release_reset(release_phases_ns[i]);
      idle(6);
      lower_en(0.5);
      idle(4);
    end

    // two bursts back to back, en low for one clock
    burst(0.5, 4);
    raise_en(0.5);
    check_wake();
    lower_en(0.5);
    idle(6);

    close_window();
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
