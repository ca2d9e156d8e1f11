`timescale 1fs / 1fs

module ringclock #(
  // line section, ringclock_line (model line bench)
  parameter real line_r_high_ohm = 0.0,
  parameter real line_l_high_ph = 0.0,
  parameter real line_c_high_ff = 0.0,
  parameter real line_g_high_ms = 0.0,
  parameter real line_r_low_ohm = 0.0,
  parameter real line_l_low_ph = 0.0,
  parameter real line_c_low_ff = 0.0,
  parameter real line_g_low_ms = 0.0,

  // mean node admittance of the core to a clockwise and a counter-clockwise wave (model core bench)
  parameter real core_frequency_high_ghz = 0.0,
  parameter real core_g_cw_high_ms = 0.0,
  parameter real core_c_cw_high_ff = 0.0,
  parameter real core_g_ccw_high_ms = 0.0,
  parameter real core_c_ccw_high_ff = 0.0,
  parameter real core_frequency_low_ghz = 0.0,
  parameter real core_g_cw_low_ms = 0.0,
  parameter real core_c_cw_low_ff = 0.0,
  parameter real core_g_ccw_low_ms = 0.0,
  parameter real core_c_ccw_low_ff = 0.0,
  parameter real core_current_high_ma = 0.0,
  parameter real core_current_low_ma = 0.0,

  // tap buffer input (model buf bench)
  parameter real buf_g_in_high_ms = 0.0,
  parameter real buf_c_in_high_ff = 0.0,
  parameter real buf_g_in_low_ms = 0.0,
  parameter real buf_c_in_low_ff = 0.0,

  // en to settled stage current (model enable bench)
  parameter real enable_high_ns = 0.0,
  parameter real enable_low_ns = 0.0,

  // corner and bench conditions
  parameter real supply_v = 0.0,
  parameter real temperature_c = 0.0,
  parameter real iref_bench_ua = 0.0
) (
  input real vdd,
  input real vss,
  input real iref,
  input logic en,
  input logic low,
  output logic ck0,
  output logic ck90,
  output logic ck180,
  output logic ck270
);

  localparam real pi = 3.14159265358979;
  localparam real boltzmann = 1.380649e-23;
  localparam real theta = pi/8.0;            // one section of a trip that is half a period
  localparam real nodes = 16.0;
  localparam real tap_nodes = 4.0;           // a0, b0, a4 and b4 carry a buffer input

  // figures of one range, from its equations
  real freq_hz, start_s, amplitude_v, growth_per_s, compression;

  task automatic evaluate(input logic low_range, input real iref_a);
    real r, l, c_line, g_line, f_meas, g_cw, c_cw, g_ccw, c_ccw, g_buf, c_buf, t_enable, i_core;
    real w_meas, dy_re, dy_im, gm_re, gm_im, gain_re, gain_im, g_pass, c_pass, g_total, c_total;
    real scale, s2, w, z2, k, g_loss, lo, hi, mid, f_mid, a_noise;
    integer i;

    if (low_range) begin
      r = line_r_low_ohm; l = line_l_low_ph*1e-12; c_line = line_c_low_ff*1e-15; g_line = line_g_low_ms*1e-3;
      f_meas = core_frequency_low_ghz*1e9;
      g_cw = core_g_cw_low_ms*1e-3; c_cw = core_c_cw_low_ff*1e-15;
      g_ccw = core_g_ccw_low_ms*1e-3; c_ccw = core_c_ccw_low_ff*1e-15;
      g_buf = buf_g_in_low_ms*1e-3; c_buf = buf_c_in_low_ff*1e-15;
      t_enable = enable_low_ns*1e-9; i_core = core_current_low_ma*1e-3;
    end else begin
      r = line_r_high_ohm; l = line_l_high_ph*1e-12; c_line = line_c_high_ff*1e-15; g_line = line_g_high_ms*1e-3;
      f_meas = core_frequency_high_ghz*1e9;
      g_cw = core_g_cw_high_ms*1e-3; c_cw = core_c_cw_high_ff*1e-15;
      g_ccw = core_g_ccw_high_ms*1e-3; c_ccw = core_c_ccw_high_ff*1e-15;
      g_buf = buf_g_in_high_ms*1e-3; c_buf = buf_c_in_high_ff*1e-15;
      t_enable = enable_high_ns*1e-9; i_core = core_current_high_ma*1e-3;
    end

    // stage transfer gm from the two directions: y_cw - y_ccw = -2j sin(theta) gm
    w_meas = 2.0*pi*f_meas;
    dy_re = g_cw - g_ccw;
    dy_im = w_meas*(c_cw - c_ccw);
    gm_re = -dy_im/(2.0*$sin(theta));
    gm_im = dy_re/(2.0*$sin(theta));

    // what the stage adds to a clockwise node is -gm exp(j theta), the rest of the core is passive
    gain_re = gm_re*$cos(theta) - gm_im*$sin(theta);
    gain_im = gm_re*$sin(theta) + gm_im*$cos(theta);
    g_pass = g_cw + gain_re;
    c_pass = c_cw + gain_im/w_meas;
    g_total = g_pass + g_line + g_buf*tap_nodes/nodes;
    c_total = c_pass + c_line + c_buf*tap_nodes/nodes;

    // stage current follows iref, gm its root
    scale = (iref_a > 0.0) ? iref_a/(iref_bench_ua*1e-6) : 0.0;
    gain_re = gain_re*$sqrt(scale);
    gain_im = gain_im*$sqrt(scale);

    // lumped line: z y = -4 sin^2(theta/2) with z = r + j w l, y = g_total - k gain + j (w c_total - k gain_im)
    s2 = 4.0*$sin(theta/2.0)**2;
    w = w_meas;
    k = 1.0;
    for (i = 0; i < 40; i = i + 1) begin
      z2 = r*r + w*w*l*l;
      k = (gain_re > 0.0) ? (g_total + s2*r/z2)/gain_re : 0.0;
      lo = 0.2*w_meas;
      hi = 3.0*w_meas;
      repeat (60) begin
        mid = 0.5*(lo + hi);
        f_mid = mid*c_total - k*gain_im - s2*mid*l/(r*r + mid*mid*l*l);
        if (f_mid > 0.0) hi = mid; else lo = mid;
      end
      w = 0.5*(lo + hi);
    end
    freq_hz = w/(2.0*pi);
    compression = k;

    // start-up: growth from the thermal floor to 90% of the current-limited amplitude
    z2 = r*r + w*w*l*l;
    g_loss = g_total + s2*r/z2;
    growth_per_s = (gain_re - g_loss)/(2.0*c_total);
    // each node's inverter pushes and pulls half-sine pulses, so its fundamental is pi times its mean current
    amplitude_v = pi*(i_core*scale/nodes)*$cos(theta)/g_loss;
    a_noise = $sqrt(boltzmann*(temperature_c + 273.15)/c_total);
    if (growth_per_s > 0.0 && k <= 1.0)
      start_s = t_enable + $ln(0.9*amplitude_v/a_noise)/growth_per_s;
    else
      start_s = 0.0;
  endtask

  // running state: quarter-period steps after start-up
  logic running = 1'b0;
  integer quarter = 0;
  real quarter_s;
  event restart;

  initial {ck0, ck90, ck180, ck270} = 4'b0000;

  function automatic logic supply_good(input real vdd_v, input real vss_v);
    return (vdd_v - vss_v) >= 0.9*supply_v;
  endfunction

  always @(en, low, vdd, vss, iref) begin
    if (en !== 1'b1 || !supply_good(vdd, vss)) begin
      disable startup;
      disable phases;
      running = 1'b0;
      {ck0, ck90, ck180, ck270} = 4'b0000;
    end else if (!running) begin
      -> restart;
    end
  end

  // a range or reference change retunes the running ring
  always @(low, iref) begin
    if (running) evaluate(low === 1'b1, iref);
  end

  // a start already under way is not restarted by later input changes
  always @(restart) begin : startup
    evaluate(low === 1'b1, iref);
    if (start_s > 0.0) begin
      #(start_s*1e15);
      quarter = 0;
      running = 1'b1;
    end
  end

  // ck0 rises first, each later phase a quarter period after the one before
  always @(posedge running) begin : phases
    while (running) begin
      ck0 = (quarter % 4 == 0) || (quarter % 4 == 1);
      ck90 = (quarter >= 1) && ((quarter % 4 == 1) || (quarter % 4 == 2));
      ck180 = (quarter >= 2) && ((quarter % 4 == 2) || (quarter % 4 == 3));
      ck270 = (quarter >= 3) && ((quarter % 4 == 3) || (quarter % 4 == 0));
      quarter_s = 0.25/freq_hz;
      #(quarter_s*1e15);
      quarter = (quarter == 7) ? 4 : quarter + 1;
    end
  end

endmodule
