// a parameter set for the testbench's own tests, written by scripts/model_bench.py at the slow corner
// (signoff sim with the model bench, --corner slow) and copied here unchanged below this comment
// written by scripts/model_bench.py from the block benches of one corner
`define RINGCLOCK_PARAMETERS \
  .line_r_high_ohm(0.989602), \
  .line_l_high_ph(280), \
  .line_c_high_ff(50.1188), \
  .line_g_high_ms(0.18859), \
  .line_r_low_ohm(0.989602), \
  .line_l_low_ph(280), \
  .line_c_low_ff(50.1187), \
  .line_g_low_ms(0.18859), \
  .core_current_high_ma(11.1086841), \
  .core_current_low_ma(11.1227615), \
  .core_g_cw_high_ms(-10.1061312), \
  .core_c_cw_high_ff(569.674741), \
  .core_g_ccw_high_ms(-10.0586665), \
  .core_c_ccw_high_ff(900.548323), \
  .core_g_cw_low_ms(-9.36455571), \
  .core_c_cw_low_ff(1355.39491), \
  .core_g_ccw_low_ms(-9.41702567), \
  .core_c_ccw_low_ff(1846.30724), \
  .core_frequency_high_ghz(4.6), \
  .core_frequency_low_ghz(3.1), \
  .buf_g_in_high_ms(0.373367), \
  .buf_c_in_high_ff(30.6616), \
  .buf_g_in_low_ms(0.345413), \
  .buf_c_in_low_ff(33.2261), \
  .enable_high_ns(0.3195804), \
  .enable_low_ns(0.3299399), \
  .supply_v(1.08), \
  .temperature_c(-20), \
  .iref_bench_ua(100)
