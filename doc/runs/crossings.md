# Block benches at the crossings

Made by `make crossings` (scripts/crossings.sh) on "Enable order, faster nbias, re-enable and power-up benches, range voltage rows split, swing order case, with uncommitted circuit changes". Each block's shortest bench ran
once at each crossing through `signoff sim`, on the schematic except for the range cell, which is
simulated from its drawn layout. The lines below are what each run printed, figures and rows alike.
A row line saying missed is a miss at that crossing.

| Crossing | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | -20 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_hot_low | ss | 1.08 V | 85 C | wcs |
| slow_bcs | ss | 1.08 V | -20 C | bcs |
| fast_wcs | ff | 1.32 V | 85 C | wcs |

## slow_cold

`signoff sim stage_op --corner slow_cold --samples 0`

```
stage_op slow_cold: istage_ma=1.349, level_v=0.35923, vcm_v=0.34557, vcm_offset_mv=-13.661, nbias_v=0.8652, 
overdrive_na_mv=215.52, overdrive_nb_mv=215.52, overdrive_pa_mv=158.23, overdrive_pb_mv=158.23, 
sat_margin_na_mv=36.624, sat_margin_nb_mv=36.624, sat_margin_pa_mv=491.95, sat_margin_pb_mv=491.95, 
min_sat_margin_mv=36.624, tail_sat_margin_mv=-58.85, tail_v=0.10092, switch_p_drop_mv=50.712, 
switch_n_drop_mv=21.245
row stage_headroom, met: 36.6245 mV (at least 0) at slow_cold
```

`signoff sim gm --corner slow_cold --samples 0`

```
gm slow_cold: idc_ma=1.349, gneg_low_ms=12.548, gneg_high_ms=12.551, gdiff_low_ms=5.7964, 
csense_low_ff=104.09, csense_high_ff=103.95, cdrive_low_ff=58.6, cdrive_high_ff=58.008, gout_high_ms=1.0024, 
cstage_low_ff=162.69, cstage_high_ff=161.95
row stage_gdiff_slow, missed: 5.796422 mS (at least 7) at slow_cold
exit 1
```

`signoff sim gm_drive --corner slow_cold --samples 0`

```
gm_drive slow_cold: iavg_small=-0.0013349, iavg_large=-0.0013737, sense_small_max=0.29776, 
sense_small_min=-0.29776, sense_large_max=0.59596, sense_large_min=-0.59597, drive_small_max=0.41187, 
drive_small_min=-0.4119, drive_large_max=0.59015, drive_large_min=-0.59015, level_small=0.38654, 
level_large=0.45179, iavg_ma=1.3349, iavg_large_ma=1.3737, sense_pp_v=0.59552, sense_large_pp_v=1.1919, 
drive_pp_v=0.82377, drive_large_pp_v=1.1803, level_v=0.38654, level_large_v=0.45179
row stage_current_slow, met: 1.334913 mA (at least 1.2) at slow_cold
```

`signoff sim bias --corner slow_cold --samples 0`

```
bias slow_cold: istage_final=0.001349, ioff=3.3485e-12, ten_start=2.0258e-09, first_end=2.327e-09, 
istage_peak=0.0014963, tint_rise=2.3029e-09, tenb_fall=2.2386e-09, tint_fall=1.0241e-07, 
tenb_rise=1.0238e-07, ten_ns=8.6191, first_cross_ns=0.30124, stage_final_ma=1.349, stage_off_ua=3.3485e-06, 
overshoot_pct=10.92, enb_lead_on_ps=64.289, enb_lead_off_ps=36.5
row enable_order_on, met: 64.289 ps (at least 0) at slow_cold
row enable_order_off, met: 36.5 ps (at least 0) at slow_cold
row bias_enable, met: 0.301245 ns (at most 3) at slow_cold
```

`signoff sim range --corner slow_cold --samples 0`

```
range slow_cold: con_ff=1025.8, q_branch=28.575, coff_ff=184.73, gcm_on_ms=26.803, ccm_on_ff=133.11, 
gcm_off_ms=1.3486, ccm_off_ff=84.793, vmax_channel_v=0.87038, vmax_gate_v=1.0932, swing_on_v=0.77928, 
swing_off_v=0.7988
row range_off_load, missed: 184.7296 fF (at most 130) at slow_cold
row range_branch_q, met: 28.5748 (at least 20) at slow_cold
row range_channel_voltage, met: 0.8703815 V (at most 1.32) at slow_cold
row range_gate_voltage, met: 1.093182 V (at most 1.65) at slow_cold
exit 1
```

`signoff sim buf --corner slow_cold --samples 0`

```
buf slow_cold: qproduct=5.0564e-10, qnorm=1.6095e-08, cin_ff=31.416, tina=4.7833e-09, tinb=4.892e-09, 
touta=4.7558e-09, toutb=4.8638e-09, dela=1.8988e-10, delb=1.8917e-10, delay_ps=189.88, skew_ps=0.70946, 
maxa=0.95921, mina=0.013983, maxb=0.97092, minb=0.0044503, out_swing_pct=87.521, isupply=-0.0015147, 
idd_ma=1.5147
buf slow_cold temp=-20: qproduct=5.0564e-10, qnorm=1.6095e-08, cin_ff=31.416, tina=4.7833e-09, 
tinb=4.892e-09, touta=4.7558e-09, toutb=4.8638e-09, dela=1.8988e-10, delb=1.8917e-10, delay_ps=189.88, 
skew_ps=0.70946, maxa=0.95921, mina=0.013983, maxb=0.97092, minb=0.0044503, out_swing_pct=87.521, 
isupply=-0.0015147, idd_ma=1.5147
buf slow_cold temp=85: qproduct=5.0443e-10, qnorm=1.6098e-08, cin_ff=31.335, tina=4.7833e-09, tinb=4.892e-09, 
touta=4.7577e-09, toutb=4.8663e-09, dela=1.9182e-10, delb=1.9173e-10, delay_ps=191.82, skew_ps=0.092137, 
maxa=0.8714, mina=0.12641, maxb=0.87483, minb=0.11238, out_swing_pct=68.981, isupply=-0.0016205, idd_ma=1.6205
row buf_swing, missed on the schematic: 87.5207 % (at least 90) at slow_cold
row buf_swing_slow, missed on the schematic: 68.9806 % (at least 90) at slow_cold temp=85; 2 values from 
68.981 to 87.521, 2 outside
exit 1
```

## fast_hot_low

`signoff sim stage_op --corner fast_hot_low --samples 0`

```
stage_op fast_hot_low: istage_ma=1.5189, level_v=0.53828, vcm_v=0.50539, vcm_offset_mv=-32.89, 
nbias_v=0.75139, overdrive_na_mv=203.55, overdrive_nb_mv=203.55, overdrive_pa_mv=178.89, 
overdrive_pb_mv=178.89, sat_margin_na_mv=145.77, sat_margin_nb_mv=145.77, sat_margin_pa_mv=269.02, 
sat_margin_pb_mv=269.02, min_sat_margin_mv=145.77, tail_sat_margin_mv=-71.437, tail_v=0.13472, 
switch_p_drop_mv=41.285, switch_n_drop_mv=24.117
row stage_headroom, met: 145.7734 mV (at least 0) at fast_hot_low
```

`signoff sim gm --corner fast_hot_low --samples 0`

```
gm fast_hot_low: idc_ma=1.5189, gneg_low_ms=11.997, gneg_high_ms=12.005, gdiff_low_ms=5.5421, 
csense_low_ff=106.04, csense_high_ff=105.8, cdrive_low_ff=58.148, cdrive_high_ff=57.466, 
gout_high_ms=0.98403, cstage_low_ff=164.19, cstage_high_ff=163.27
row stage_gdiff_slow, missed: 5.542097 mS (at least 7) at fast_hot_low
exit 1
```

`signoff sim gm_drive --corner fast_hot_low --samples 0`

```
gm_drive fast_hot_low: iavg_small=-0.001536, iavg_large=-0.0015732, sense_small_max=0.29741, 
sense_small_min=-0.29741, sense_large_max=0.59526, sense_large_min=-0.59526, drive_small_max=0.43767, 
drive_small_min=-0.43765, drive_large_max=0.63746, drive_large_min=-0.63746, level_small=0.55568, 
level_large=0.5897, iavg_ma=1.536, iavg_large_ma=1.5732, sense_pp_v=0.59482, sense_large_pp_v=1.1905, 
drive_pp_v=0.87532, drive_large_pp_v=1.2749, level_v=0.55568, level_large_v=0.5897
row stage_current_slow, met: 1.53598 mA (at least 1.2) at fast_hot_low
```

`signoff sim bias --corner fast_hot_low --samples 0`

```
bias fast_hot_low: istage_final=0.0015189, ioff=1.2861e-07, ten_start=2.026e-09, first_end=2.1977e-09, 
istage_peak=0.0018477, tint_rise=2.2397e-09, tenb_fall=2.1842e-09, tint_fall=1.0231e-07, 
tenb_rise=1.0228e-07, ten_ns=10.782, first_cross_ns=0.17172, stage_final_ma=1.5189, stage_off_ua=0.12861, 
overshoot_pct=21.645, enb_lead_on_ps=55.522, enb_lead_off_ps=34.4
row enable_order_on, met: 55.522 ps (at least 0) at fast_hot_low
row enable_order_off, met: 34.4 ps (at least 0) at fast_hot_low
row bias_enable, met: 0.171722 ns (at most 3) at fast_hot_low
```

`signoff sim range --corner fast_hot_low --samples 0`

```
range fast_hot_low: con_ff=842.17, q_branch=32.385, coff_ff=176.37, gcm_on_ms=24.336, ccm_on_ff=130.15, 
gcm_off_ms=1.2648, ccm_off_ff=79.642, vmax_channel_v=0.8543, vmax_gate_v=1.0917, swing_on_v=0.78557, 
swing_off_v=0.79887
row range_off_load, missed: 176.3709 fF (at most 130) at fast_hot_low
row range_branch_q, met: 32.38505 (at least 20) at fast_hot_low
row range_channel_voltage, met: 0.8542973 V (at most 1.32) at fast_hot_low
row range_gate_voltage, met: 1.091693 V (at most 1.65) at fast_hot_low
exit 1
```

`signoff sim buf --corner fast_hot_low --samples 0`

```
buf fast_hot_low: qproduct=5.5541e-10, qnorm=1.6037e-08, cin_ff=34.634, tina=4.7833e-09, tinb=4.8921e-09, 
touta=4.731e-09, toutb=4.8397e-09, dela=1.6501e-10, delb=1.6504e-10, delay_ps=165.01, skew_ps=-0.031378, 
maxa=1.0393, mina=0.047669, maxb=1.0393, minb=0.047756, out_swing_pct=91.812, isupply=-0.0027419, 
idd_ma=2.7419
buf fast_hot_low temp=-20: qproduct=5.5713e-10, qnorm=1.6025e-08, cin_ff=34.766, tina=4.7834e-09, 
tinb=4.8921e-09, touta=4.7297e-09, toutb=4.8385e-09, dela=1.6376e-10, delb=1.6381e-10, delay_ps=163.76, 
skew_ps=-0.051248, maxa=1.1115, mina=-0.017894, maxb=1.1114, minb=-0.017869, out_swing_pct=104.56, 
isupply=-0.0025494, idd_ma=2.5494
buf fast_hot_low temp=85: qproduct=5.5541e-10, qnorm=1.6037e-08, cin_ff=34.634, tina=4.7833e-09, 
tinb=4.8921e-09, touta=4.731e-09, toutb=4.8397e-09, dela=1.6501e-10, delb=1.6504e-10, delay_ps=165.01, 
skew_ps=-0.031378, maxa=1.0393, mina=0.047669, maxb=1.0393, minb=0.047756, out_swing_pct=91.812, 
isupply=-0.0027419, idd_ma=2.7419
row buf_swing, met on the schematic: 91.8117 % (at least 90) at fast_hot_low
row buf_swing_slow, met on the schematic: 91.8117 % (at least 90) at fast_hot_low temp=85; 2 values from 
91.812 to 104.56
```

## slow_hot_low

`signoff sim stage_op --corner slow_hot_low --samples 0`

```
stage_op slow_hot_low: istage_ma=1.3297, level_v=0.39912, vcm_v=0.37806, vcm_offset_mv=-21.058, 
nbias_v=0.8358, overdrive_na_mv=210.07, overdrive_nb_mv=210.07, overdrive_pa_mv=175.65, 
overdrive_pb_mv=175.65, sat_margin_na_mv=42.19, sat_margin_nb_mv=42.19, sat_margin_pa_mv=408.04, 
sat_margin_pb_mv=408.04, min_sat_margin_mv=42.19, tail_sat_margin_mv=-91.783, tail_v=0.11039, 
switch_p_drop_mv=55.218, switch_n_drop_mv=24.02
row stage_headroom, met: 42.19 mV (at least 0) at slow_hot_low
```

`signoff sim gm --corner slow_hot_low --samples 0`

```
gm slow_hot_low: idc_ma=1.3297, gneg_low_ms=10.906, gneg_high_ms=10.909, gdiff_low_ms=5.0378, 
csense_low_ff=101.02, csense_high_ff=100.88, cdrive_low_ff=57.84, cdrive_high_ff=57.264, 
gout_high_ms=0.93552, cstage_low_ff=158.86, cstage_high_ff=158.14
row stage_gdiff_slow, missed: 5.037815 mS (at least 7) at slow_hot_low
exit 1
```

`signoff sim gm_drive --corner slow_hot_low --samples 0`

```
gm_drive slow_hot_low: iavg_small=-0.0013312, iavg_large=-0.0013669, sense_small_max=0.29778, 
sense_small_min=-0.29778, sense_large_max=0.59598, sense_large_min=-0.59598, drive_small_max=0.38505, 
drive_small_min=-0.38505, drive_large_max=0.56809, drive_large_min=-0.5681, level_small=0.4216, 
level_large=0.47815, iavg_ma=1.3312, iavg_large_ma=1.3669, sense_pp_v=0.59556, sense_large_pp_v=1.192, 
drive_pp_v=0.7701, drive_large_pp_v=1.1362, level_v=0.4216, level_large_v=0.47815
row stage_current_slow, met: 1.331246 mA (at least 1.2) at slow_hot_low
```

`signoff sim bias --corner slow_hot_low --samples 0`

```
bias slow_hot_low: istage_final=0.0013297, ioff=3.2341e-09, ten_start=2.0258e-09, first_end=2.3236e-09, 
istage_peak=0.0014701, tint_rise=2.3211e-09, tenb_fall=2.245e-09, tint_fall=1.0242e-07, tenb_rise=1.0238e-07, 
ten_ns=9.6191, first_cross_ns=0.29781, stage_final_ma=1.3297, stage_off_ua=0.0032341, overshoot_pct=10.562, 
enb_lead_on_ps=76.029, enb_lead_off_ps=36.4
row enable_order_on, met: 76.029 ps (at least 0) at slow_hot_low
row enable_order_off, met: 36.4 ps (at least 0) at slow_hot_low
row bias_enable, met: 0.297813 ns (at most 3) at slow_hot_low
```

`signoff sim range --corner slow_hot_low --samples 0`

```
range slow_hot_low: con_ff=1025.6, q_branch=24.324, coff_ff=185.31, gcm_on_ms=22.969, ccm_on_ff=125.7, 
gcm_off_ms=1.155, ccm_off_ff=85.936, vmax_channel_v=0.87004, vmax_gate_v=1.0955, swing_on_v=0.77839, 
swing_off_v=0.79878
row range_off_load, missed: 185.3057 fF (at most 130) at slow_hot_low
row range_branch_q, met: 24.32367 (at least 20) at slow_hot_low
row range_channel_voltage, met: 0.8700398 V (at most 1.32) at slow_hot_low
row range_gate_voltage, met: 1.095532 V (at most 1.65) at slow_hot_low
exit 1
```

`signoff sim buf --corner slow_hot_low --samples 0`

```
buf slow_hot_low: qproduct=5.0443e-10, qnorm=1.6098e-08, cin_ff=31.335, tina=4.7833e-09, tinb=4.892e-09, 
touta=4.7577e-09, toutb=4.8663e-09, dela=1.9182e-10, delb=1.9173e-10, delay_ps=191.82, skew_ps=0.092137, 
maxa=0.8714, mina=0.12641, maxb=0.87483, minb=0.11238, out_swing_pct=68.981, isupply=-0.0016205, idd_ma=1.6205
buf slow_hot_low temp=-20: qproduct=5.0564e-10, qnorm=1.6095e-08, cin_ff=31.416, tina=4.7833e-09, 
tinb=4.892e-09, touta=4.7558e-09, toutb=4.8638e-09, dela=1.8988e-10, delb=1.8917e-10, delay_ps=189.88, 
skew_ps=0.70946, maxa=0.95921, mina=0.013983, maxb=0.97092, minb=0.0044503, out_swing_pct=87.521, 
isupply=-0.0015147, idd_ma=1.5147
buf slow_hot_low temp=85: qproduct=5.0443e-10, qnorm=1.6098e-08, cin_ff=31.335, tina=4.7833e-09, 
tinb=4.892e-09, touta=4.7577e-09, toutb=4.8663e-09, dela=1.9182e-10, delb=1.9173e-10, delay_ps=191.82, 
skew_ps=0.092137, maxa=0.8714, mina=0.12641, maxb=0.87483, minb=0.11238, out_swing_pct=68.981, 
isupply=-0.0016205, idd_ma=1.6205
row buf_swing, missed on the schematic: 68.9806 % (at least 90) at slow_hot_low
row buf_swing_slow, missed on the schematic: 68.9806 % (at least 90) at slow_hot_low temp=85; 2 values from 
68.981 to 87.521, 2 outside
exit 1
```

## slow_bcs

`signoff sim stage_op --corner slow_bcs --samples 0`

```
stage_op slow_bcs: istage_ma=1.2744, level_v=0.36759, vcm_v=0.34982, vcm_offset_mv=-17.765, nbias_v=0.84057, 
overdrive_na_mv=207.11, overdrive_nb_mv=207.11, overdrive_pa_mv=153.06, overdrive_pb_mv=153.06, 
sat_margin_na_mv=64.535, sat_margin_nb_mv=64.535, sat_margin_pa_mv=489.51, sat_margin_pb_mv=489.51, 
min_sat_margin_mv=64.535, tail_sat_margin_mv=-71.517, tail_v=0.088249, switch_p_drop_mv=47.756, 
switch_n_drop_mv=19.212
row stage_headroom, met: 64.53491 mV (at least 0) at slow_bcs
```

`signoff sim gm --corner slow_bcs --samples 0`

```
gm slow_bcs: idc_ma=1.2744, gneg_low_ms=12.058, gneg_high_ms=12.065, gdiff_low_ms=5.5699, 
csense_low_ff=103.07, csense_high_ff=102.82, cdrive_low_ff=57.786, cdrive_high_ff=57.139, 
gout_high_ms=0.9591, cstage_low_ff=160.85, cstage_high_ff=159.96
row stage_gdiff_slow, missed: 5.569868 mS (at least 7) at slow_bcs
exit 1
```

`signoff sim gm_drive --corner slow_bcs --samples 0`

```
gm_drive slow_bcs: iavg_small=-0.0012762, iavg_large=-0.0013352, sense_small_max=0.29769, 
sense_small_min=-0.29768, sense_large_max=0.59583, sense_large_min=-0.59583, drive_small_max=0.4095, 
drive_small_min=-0.4095, drive_large_max=0.58576, drive_large_min=-0.58575, level_small=0.39381, 
level_large=0.45718, iavg_ma=1.2762, iavg_large_ma=1.3352, sense_pp_v=0.59537, sense_large_pp_v=1.1917, 
drive_pp_v=0.819, drive_large_pp_v=1.1715, level_v=0.39381, level_large_v=0.45718
row stage_current_slow, met: 1.276181 mA (at least 1.2) at slow_bcs
```

`signoff sim bias --corner slow_bcs --samples 0`

```
bias slow_bcs: istage_final=0.0012744, ioff=3.3342e-12, ten_start=2.0258e-09, first_end=2.3198e-09, 
istage_peak=0.0014039, tint_rise=2.3017e-09, tenb_fall=2.2386e-09, tint_fall=1.0242e-07, 
tenb_rise=1.0238e-07, ten_ns=8.7891, first_cross_ns=0.29401, stage_final_ma=1.2744, stage_off_ua=3.3342e-06, 
overshoot_pct=10.158, enb_lead_on_ps=63.102, enb_lead_off_ps=39.4
row enable_order_on, met: 63.102 ps (at least 0) at slow_bcs
row enable_order_off, met: 39.4 ps (at least 0) at slow_bcs
row bias_enable, met: 0.294008 ns (at most 3) at slow_bcs
```

`signoff sim range --corner slow_bcs --samples 0`

```
range slow_bcs: con_ff=842, q_branch=34.915, coff_ff=178.09, gcm_on_ms=25.352, ccm_on_ff=136.54, 
gcm_off_ms=1.3068, ccm_off_ff=83.484, vmax_channel_v=0.8583, vmax_gate_v=1.0909, swing_on_v=0.78586, 
swing_off_v=0.79886
row range_off_load, missed: 178.0853 fF (at most 130) at slow_bcs
row range_branch_q, met: 34.91462 (at least 20) at slow_bcs
row range_channel_voltage, met: 0.8582984 V (at most 1.32) at slow_bcs
row range_gate_voltage, met: 1.09085 V (at most 1.65) at slow_bcs
exit 1
```

`signoff sim buf --corner slow_bcs --samples 0`

```
buf slow_bcs: qproduct=5.1463e-10, qnorm=1.6065e-08, cin_ff=32.033, tina=4.7833e-09, tinb=4.892e-09, 
touta=4.7496e-09, toutb=4.8585e-09, dela=1.8373e-10, delb=1.8392e-10, delay_ps=183.72, skew_ps=-0.19855, 
maxa=0.95811, mina=0.18638, maxb=0.96156, minb=0.18817, out_swing_pct=71.456, isupply=-0.0018081, 
idd_ma=1.8081
buf slow_bcs temp=-20: qproduct=5.1463e-10, qnorm=1.6065e-08, cin_ff=32.033, tina=4.7833e-09, tinb=4.892e-09, 
touta=4.7496e-09, toutb=4.8585e-09, dela=1.8373e-10, delb=1.8392e-10, delay_ps=183.72, skew_ps=-0.19855, 
maxa=0.95811, mina=0.18638, maxb=0.96156, minb=0.18817, out_swing_pct=71.456, isupply=-0.0018081, 
idd_ma=1.8081
buf slow_bcs temp=85: qproduct=5.1304e-10, qnorm=1.6073e-08, cin_ff=31.92, tina=4.7833e-09, tinb=4.892e-09, 
touta=4.7488e-09, toutb=4.8577e-09, dela=1.8292e-10, delb=1.8307e-10, delay_ps=182.92, skew_ps=-0.14913, 
maxa=0.84322, mina=0.26972, maxb=0.8444, minb=0.27058, out_swing_pct=53.102, isupply=-0.0019068, idd_ma=1.9068
row buf_swing, missed on the schematic: 71.4563 % (at least 90) at slow_bcs
row buf_swing_slow, missed on the schematic: 53.1018 % (at least 90) at slow_bcs temp=85; 2 values from 
53.102 to 71.456, 2 outside
exit 1
```

## fast_wcs

`signoff sim stage_op --corner fast_wcs --samples 0`

```
stage_op fast_wcs: istage_ma=1.7703, level_v=0.7648, vcm_v=0.7309, vcm_offset_mv=-33.891, nbias_v=0.85511, 
overdrive_na_mv=213.45, overdrive_nb_mv=213.45, overdrive_pa_mv=195.99, overdrive_pb_mv=195.99, 
sat_margin_na_mv=281.86, sat_margin_nb_mv=281.86, sat_margin_pa_mv=276.27, sat_margin_pb_mv=276.27, 
min_sat_margin_mv=276.27, tail_sat_margin_mv=15.337, tail_v=0.22149, switch_p_drop_mv=38.568, 
switch_n_drop_mv=22.863
row stage_headroom, met: 276.2714 mV (at least 0) at fast_wcs
```

`signoff sim gm --corner fast_wcs --samples 0`

```
gm fast_wcs: idc_ma=1.7703, gneg_low_ms=13.4, gneg_high_ms=13.404, gdiff_low_ms=6.19, csense_low_ff=106.88, 
csense_high_ff=106.74, cdrive_low_ff=58.148, cdrive_high_ff=57.571, gout_high_ms=0.94515, 
cstage_low_ff=165.03, cstage_high_ff=164.31
row stage_gdiff_slow, missed: 6.190018 mS (at least 7) at fast_wcs
exit 1
```

`signoff sim gm_drive --corner fast_wcs --samples 0`

```
gm_drive fast_wcs: iavg_small=-0.0017856, iavg_large=-0.0018198, sense_small_max=0.29728, 
sense_small_min=-0.29728, sense_large_max=0.59519, sense_large_min=-0.59519, drive_small_max=0.50041, 
drive_small_min=-0.50036, drive_large_max=0.73617, drive_large_min=-0.73619, level_small=0.77905, 
level_large=0.80138, iavg_ma=1.7856, iavg_large_ma=1.8198, sense_pp_v=0.59456, sense_large_pp_v=1.1904, 
drive_pp_v=1.0008, drive_large_pp_v=1.4724, level_v=0.77905, level_large_v=0.80138
row stage_current_slow, met: 1.785621 mA (at least 1.2) at fast_wcs
```

`signoff sim bias --corner fast_wcs --samples 0`

```
bias fast_wcs: istage_final=0.0017703, ioff=1.2999e-07, ten_start=2.026e-09, first_end=2.1364e-09, 
istage_peak=0.0025024, tint_rise=2.1887e-09, tenb_fall=2.1484e-09, tint_fall=1.0225e-07, 
tenb_rise=1.0223e-07, ten_ns=11.475, first_cross_ns=0.11031, stage_final_ma=1.7703, stage_off_ua=0.12999, 
overshoot_pct=41.356, enb_lead_on_ps=40.38, enb_lead_off_ps=26.3
row enable_order_on, met: 40.38 ps (at least 0) at fast_wcs
row enable_order_off, met: 26.3 ps (at least 0) at fast_wcs
row bias_enable, met: 0.110315 ns (at most 3) at fast_wcs
```

`signoff sim range --corner fast_wcs --samples 0`

```
range fast_wcs: con_ff=1026.6, q_branch=32.396, coff_ff=181.17, gcm_on_ms=31.001, ccm_on_ff=144.5, 
gcm_off_ms=1.5902, ccm_off_ff=80.358, vmax_channel_v=0.98253, vmax_gate_v=1.3316, swing_on_v=0.77986, 
swing_off_v=0.79883
row range_off_load, missed: 181.1733 fF (at most 130) at fast_wcs
row range_branch_q, met: 32.396 (at least 20) at fast_wcs
row range_channel_voltage, met: 0.9825314 V (at most 1.32) at fast_wcs
row range_gate_voltage, met: 1.331565 V (at most 1.65) at fast_wcs
exit 1
```

`signoff sim buf --corner fast_wcs --samples 0`

```
buf fast_wcs: qproduct=5.626e-10, qnorm=1.6024e-08, cin_ff=35.109, tina=4.7834e-09, tinb=4.8921e-09, 
touta=4.7276e-09, toutb=4.8363e-09, dela=1.6166e-10, delb=1.6163e-10, delay_ps=161.66, skew_ps=0.029173, 
maxa=1.3244, mina=-0.0088384, maxb=1.3247, minb=-0.0086269, out_swing_pct=101, isupply=-0.00338, idd_ma=3.38
buf fast_wcs temp=-20: qproduct=5.6768e-10, qnorm=1.6014e-08, cin_ff=35.45, tina=4.7834e-09, tinb=4.8921e-09, 
touta=4.7239e-09, toutb=4.8325e-09, dela=1.5792e-10, delb=1.5785e-10, delay_ps=157.92, skew_ps=0.065155, 
maxa=1.3573, mina=-0.029971, maxb=1.3574, minb=-0.029838, out_swing_pct=105.09, isupply=-0.0031592, 
idd_ma=3.1592
buf fast_wcs temp=85: qproduct=5.626e-10, qnorm=1.6024e-08, cin_ff=35.109, tina=4.7834e-09, tinb=4.8921e-09, 
touta=4.7276e-09, toutb=4.8363e-09, dela=1.6166e-10, delb=1.6163e-10, delay_ps=161.66, skew_ps=0.029173, 
maxa=1.3244, mina=-0.0088384, maxb=1.3247, minb=-0.0086269, out_swing_pct=101, isupply=-0.00338, idd_ma=3.38
row buf_swing, met on the schematic: 101.004 % (at least 90) at fast_wcs
row buf_swing_slow, met on the schematic: 101.004 % (at least 90) at fast_wcs temp=85; 2 values from 101 to 
105.09
```
