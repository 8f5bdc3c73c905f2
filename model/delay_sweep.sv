`timescale 1ns / 1fs

module delay_sweep;

  logic       trig = 1'b0;
  logic [3:0] code = 4'd0;
  logic       sleep = 1'b1;
  logic       arm = 1'b0;
  logic       delayed;
  logic       pulse;
  real        pulse_vpp_mv;

  real        edge_ns;

  channel_model model (
    .trig(trig),
    .code(code),
    .sleep(sleep),
    .arm(arm),
    .delayed(delayed),
    .pulse(pulse),
    .pulse_vpp_mv(pulse_vpp_mv)
  );

  initial begin
    #10 sleep = 1'b0;
    #90 arm = 1'b1;

    // one trigger a code
    for (int value = 0; value < 16; value++) begin
      code = value[3:0];
      #5;
      trig = 1'b1;
      edge_ns = $realtime;
      fork
        @(posedge delayed);
        #5;
      join_any
      disable fork;
      if (delayed !== 1'b1) $fatal(1, "delay_sweep: no delayed edge at code %0d", value);
      $display("model_delay_%0d_ps = %.4f", value, ($realtime - edge_ns) * 1000.0);
      #2.5 trig = 1'b0;
      wait (delayed === 1'b0);
      #2;
    end
    $finish;
  end

endmodule
