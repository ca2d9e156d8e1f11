`timescale 1fs / 1fs
`include "ringclock_params.svh"

module ringclock_tb;

  real vdd = 0.0;
  real vss = 0.0;
  real iref = 0.0;
  logic en;
  logic low;
  wire ck0, ck90, ck180, ck270;

  ringclock #(`RINGCLOCK_PARAMETERS) dut (
    .vdd(vdd), .vss(vss), .iref(iref), .en(en), .low(low),
    .ck0(ck0), .ck90(ck90), .ck180(ck180), .ck270(ck270)
  );

  localparam real ns = 1e6;
  integer failures = 0;
  integer checks = 0;
  real start_high_ns, start_low_ns, freq_high_ghz, freq_low_ghz, phase_err_high_deg, phase_err_low_deg;

  task automatic check(input logic good, input string what);
    checks = checks + 1;
    if (!good) begin
      failures = failures + 1;
      $display("FAIL at %0.3f ns: %s", $realtime/ns, what);
    end
  endtask

  // reset test: no output may be unknown at any time, en and low included before they are driven
  integer unknown = 0;
  always #(5000) begin
    if ((^{ck0, ck90, ck180, ck270}) === 1'bx) unknown = unknown + 1;
  end

  task automatic expect_low(input real span_ns, input string what);
    real stop;
    logic seen;
    seen = 1'b0;
    stop = $realtime + span_ns*ns;
    while ($realtime < stop) begin
      if ({ck0, ck90, ck180, ck270} !== 4'b0000) seen = 1'b1;
      #(5000);
    end
    check(!seen, what);
  endtask

  // en rises, first edge of ck0, ten periods, then the lags of one period
  task automatic run_range(input logic low_range, output real start_ns, output real freq_ghz, output real err_deg);
    real t_en, t_first, t_0, t_10, period, r0, r90, r180, r270, lag, worst;
    low = low_range;
    expect_low(2.0, "outputs low while en is low");
    en = 1'b1;
    t_en = $realtime;
    fork : wait_start
      @(posedge ck0);
      #(100.0*ns);
    join_any
    disable wait_start;
    check(ck0 === 1'b1, "ck0 starts within 100 ns of en");
    t_first = $realtime;
    start_ns = (t_first - t_en)/ns;
    check(ck90 === 1'b0 && ck180 === 1'b0 && ck270 === 1'b0, "ck0 rises first");
    repeat (4) @(posedge ck0);
    t_0 = $realtime;
    repeat (10) @(posedge ck0);
    t_10 = $realtime;
    period = (t_10 - t_0)/10.0;
    freq_ghz = 1e6/period;
    r0 = $realtime;
    @(posedge ck90) r90 = $realtime;
    @(posedge ck180) r180 = $realtime;
    @(posedge ck270) r270 = $realtime;
    worst = 0.0;
    lag = 360.0*(r90 - r0)/period;
    check(lag > 0.0 && lag < 180.0, "ck90 follows ck0");
    if ((lag - 90.0)**2 > worst**2) worst = lag - 90.0;
    lag = 360.0*(r180 - r90)/period;
    check(lag > 0.0 && lag < 180.0, "ck180 follows ck90");
    if ((lag - 90.0)**2 > worst**2) worst = lag - 90.0;
    lag = 360.0*(r270 - r180)/period;
    check(lag > 0.0 && lag < 180.0, "ck270 follows ck180");
    if ((lag - 90.0)**2 > worst**2) worst = lag - 90.0;
    lag = 360.0*(r0 + period - r270)/period;
    check(lag > 0.0 && lag < 180.0, "ck0 follows ck270");
    if ((lag - 90.0)**2 > worst**2) worst = lag - 90.0;
    err_deg = (worst < 0.0) ? -worst : worst;
    check(err_deg <= 8.0, "adjacent phases within 8 degrees of 90");
    if (low_range) check(freq_ghz >= 2.6 && freq_ghz <= 3.6, "low range between 2.6 and 3.6 GHz");
    else check(freq_ghz >= 4.0 && freq_ghz <= 5.2, "high range between 4.0 and 5.2 GHz");
    check(start_ns <= 20.0, "start-up within 20 ns");

    // disable: outputs fall at once and stay low
    en = 1'b0;
    #(10);
    check({ck0, ck90, ck180, ck270} === 4'b0000, "outputs low as en falls");
    expect_low(5.0, "outputs stay low after en falls");
  endtask

  real t_0, freq_ghz, swing_high_mvpp, swing_low_mvpp, growth_high_per_ns, growth_low_per_ns;
  initial begin
    #(1.0*ns);
    en = 1'b0;
    low = 1'b0;
    #(1.0*ns);
    vdd = supply_level();
    iref = dut.iref_bench_ua*1e-6;
    expect_low(3.0, "outputs low after power-up with en low");

    run_range(1'b0, start_high_ns, freq_high_ghz, phase_err_high_deg);
    swing_high_mvpp = 4e3*dut.amplitude_v;
    growth_high_per_ns = 1e-9*dut.growth_per_s;
    run_range(1'b1, start_low_ns, freq_low_ghz, phase_err_low_deg);
    swing_low_mvpp = 4e3*dut.amplitude_v;
    growth_low_per_ns = 1e-9*dut.growth_per_s;

    // range change while running
    low = 1'b0;
    en = 1'b1;
    repeat (30) @(posedge ck0);
    low = 1'b1;
    repeat (3) @(posedge ck0);
    t_0 = $realtime;
    repeat (10) @(posedge ck0);
    freq_ghz = 10.0e6/($realtime - t_0);
    check((freq_ghz - freq_low_ghz)**2 < (1e-3*freq_low_ghz)**2, "high to low while running settles on the low range");
    en = 1'b0;
    #(10);
    expect_low(2.0, "outputs low after the range change");

    // supply loss, then no reference current
    low = 1'b0;
    en = 1'b1;
    repeat (10) @(posedge ck0);
    vdd = 0.0;
    #(10);
    check({ck0, ck90, ck180, ck270} === 4'b0000, "outputs low as the supply fails");
    expect_low(3.0, "outputs stay low without supply");
    en = 1'b0;
    vdd = supply_level();
    iref = 0.0;
    #(1.0*ns);
    en = 1'b1;
    expect_low(50.0, "no oscillation without reference current");
    en = 1'b0;

    check(unknown == 0, "no unknown output at any time");
    $display("freq_high_ghz = %0.6f", freq_high_ghz);
    $display("freq_low_ghz = %0.6f", freq_low_ghz);
    $display("start_high_ns = %0.4f", start_high_ns);
    $display("start_low_ns = %0.4f", start_low_ns);
    $display("swing_high_mvpp = %0.1f", swing_high_mvpp);
    $display("swing_low_mvpp = %0.1f", swing_low_mvpp);
    $display("growth_high_per_ns = %0.4f", growth_high_per_ns);
    $display("growth_low_per_ns = %0.4f", growth_low_per_ns);
    $display("phase_err_high_deg = %0.4f", phase_err_high_deg);
    $display("phase_err_low_deg = %0.4f", phase_err_low_deg);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  function automatic real supply_level();
    return dut.supply_v;
  endfunction

endmodule
