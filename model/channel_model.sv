`timescale 1ns / 1fs

// Real-number model of one channel: the delay line, the pulse generator and the gated rail.
//   delay(code) = t0 + k * R(code) - m * M(code) / R(code)
//     R is the ladder's resistance and M its first moment seen from src, so M / R is its input
//     time constant, the time that the charge on its nodes takes off the stage
//   pulse peak  = delayed edge + latency, amplitude vpp
//   rail ready  = sleep low for rail_ns
// The parameters below are the typical corner's, as the model bench printed them on the drawn
// leaves. +channel_params=FILE replaces every one of them with lines of "name value" (r0_ohm to
// r15_ohm and moment0_ohm_ps to moment15_ohm_ps for the ladder), and a file that misses, repeats
// or garbles one stops the simulation.
module channel_model #(
  parameter real PULSE_WIDTH_NS = 0.5
) (
  input  logic       trig,
  input  logic [3:0] code,
  input  logic       sleep,
  input  logic       arm,
  output logic       delayed,
  output logic       pulse,
  output real        pulse_vpp_mv
);

  real t0_ps = 231.78;
  real k_ps_per_ohm = 0.074349;
  real m = 0.2286;
  real r_ohm [16] = '{376.6, 561.4, 738.3, 917.9, 1082.6, 1262.0, 1438.7, 1616.3,
                      1758.4, 1939.2, 2118.1, 2297.1, 2470.0, 2648.4, 2825.2, 3002.2};
  real moment_ohm_ps [16] = '{6788, 19341, 33331, 55970, 73971, 97658, 124792, 157532,
                              160128, 178605, 200080, 228455, 262021, 290992, 324458, 361957};
  real latency_ps = 574.7;
  real vpp_mv = 215.1;
  real rail_ns = 6.30;

  real sleep_fell_ns;
  real peak_ns;

  function automatic real delay_ps(input logic [3:0] value);
    return t0_ps + k_ps_per_ohm * r_ohm[value] - m * moment_ohm_ps[value] / r_ohm[value];
  endfunction

  function automatic logic rail_ready();
    return !sleep && ($realtime - sleep_fell_ns >= rail_ns);
  endfunction

  // parameters of another corner, each given once
  initial begin : load
    string path;
    string name;
    real value;
    int fd;
    int fields;
    int index;
    int slot;
    int count;
    bit given [38];

    if ($value$plusargs("channel_params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "channel_model: cannot open %s", path);
      foreach (given[i]) given[i] = 1'b0;
      while (!$feof(fd)) begin
        fields = $fscanf(fd, "%s %f\n", name, value);
        if (fields != 2) $fatal(1, "channel_model: unparsed line in %s", path);
        if (name == "t0_ps") begin t0_ps = value; slot = 32; end
        else if (name == "k_ps_per_ohm") begin k_ps_per_ohm = value; slot = 33; end
        else if (name == "m") begin m = value; slot = 34; end
        else if (name == "latency_ps") begin latency_ps = value; slot = 35; end
        else if (name == "vpp_mv") begin vpp_mv = value; slot = 36; end
        else if (name == "rail_ns") begin rail_ns = value; slot = 37; end
        else if ($sscanf(name, "r%d", index) == 1 && index >= 0 && index < 16
                 && name == $sformatf("r%0d_ohm", index)) begin
          r_ohm[index] = value;
          slot = index;
        end
        else if ($sscanf(name, "moment%d", index) == 1 && index >= 0 && index < 16
                 && name == $sformatf("moment%0d_ohm_ps", index)) begin
          moment_ohm_ps[index] = value;
          slot = 16 + index;
        end
        else $fatal(1, "channel_model: unknown parameter %s in %s", name, path);
        if (given[slot]) $fatal(1, "channel_model: %s given twice in %s", name, path);
        given[slot] = 1'b1;
      end
      $fclose(fd);
      count = 0;
      foreach (given[i]) count += given[i];
      if (count != 38) $fatal(1, "channel_model: %0d parameters in %s, expected 38", count, path);
    end
  end

  initial begin
    delayed = 1'b0;
    pulse = 1'b0;
    pulse_vpp_mv = 0.0;
    sleep_fell_ns = 0.0;
  end

  always @(negedge sleep) sleep_fell_ns = $realtime;

  // the delay pair follows the trigger whenever the rail is up
  always @(trig) begin
    if (rail_ready()) delayed <= #(delay_ps(code) / 1000.0) trig;
  end

  // the oneshot fires only while armed, and a rail still rising gives no in-spec pulse
  always @(posedge trig) begin
    if (arm && !sleep) begin
      peak_ns = (delay_ps(code) + latency_ps) / 1000.0;
      pulse <= #(peak_ns - PULSE_WIDTH_NS / 2.0) 1'b1;
      pulse <= #(peak_ns + PULSE_WIDTH_NS / 2.0) 1'b0;
      pulse_vpp_mv <= #(peak_ns - PULSE_WIDTH_NS / 2.0) (rail_ready() ? vpp_mv : 0.0);
      pulse_vpp_mv <= #(peak_ns + PULSE_WIDTH_NS / 2.0) 0.0;
    end
  end

endmodule
