`timescale 1ns / 1fs

// Real-number model of one channel: the delay line, the pulse generator and the gated rail.
//   delay(code) = t0 + k * R(code)
//   pulse peak  = delayed edge + latency, amplitude vpp
//   rail ready  = sleep low for rail_ns
// The parameters below are the typical corner's. +channel_params=FILE replaces every one of
// them with lines of "name value" (r0_ohm to r15_ohm for the ladder), and a file that misses,
// repeats or garbles one stops the simulation.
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

  real t0_ps = 223.79;
  real k_ps_per_ohm = 0.065699;
  real r_ohm [16] = '{358.7, 547.5, 731.3, 918.0, 1089.1, 1275.3, 1458.9, 1644.6,
                      1765.1, 1947.9, 2128.3, 2310.2, 2481.4, 2661.9, 2840.2, 3019.7};
  real latency_ps = 440.6;
  real vpp_mv = 235.5;
  real rail_ns = 5.90;

  real sleep_fell_ns;
  real peak_ns;

  function automatic real delay_ps(input logic [3:0] value);
    return t0_ps + k_ps_per_ohm * r_ohm[value];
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
    bit given [21];

    if ($value$plusargs("channel_params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "channel_model: cannot open %s", path);
      foreach (given[i]) given[i] = 1'b0;
      while (!$feof(fd)) begin
        fields = $fscanf(fd, "%s %f\n", name, value);
        if (fields != 2) $fatal(1, "channel_model: unparsed line in %s", path);
        if (name == "t0_ps") begin t0_ps = value; slot = 16; end
        else if (name == "k_ps_per_ohm") begin k_ps_per_ohm = value; slot = 17; end
        else if (name == "latency_ps") begin latency_ps = value; slot = 18; end
        else if (name == "vpp_mv") begin vpp_mv = value; slot = 19; end
        else if (name == "rail_ns") begin rail_ns = value; slot = 20; end
        else if ($sscanf(name, "r%d", index) == 1 && index >= 0 && index < 16
                 && name == $sformatf("r%0d_ohm", index)) begin
          r_ohm[index] = value;
          slot = index;
        end
        else $fatal(1, "channel_model: unknown parameter %s in %s", name, path);
        if (given[slot]) $fatal(1, "channel_model: %s given twice in %s", name, path);
        given[slot] = 1'b1;
      end
      $fclose(fd);
      count = 0;
      foreach (given[i]) count += given[i];
      if (count != 21) $fatal(1, "channel_model: %0d parameters in %s, expected 21", count, path);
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
