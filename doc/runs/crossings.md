# Benches at the crossings

Made by `make crossings` (scripts/crossings.sh) on commit 954e82d. Each block's shortest bench ran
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
buf slow_cold: qproduct=5.0588e-10, qnorm=1.6074e-08, cin_ff=31.471, tina=4.7833e-09, tinb=4.892e-09, 
touta=4.7454e-09, toutb=4.8543e-09, dela=1.7952e-10, delb=1.7967e-10, delay_ps=179.52, skew_ps=-0.15188, 
maxa=1.0149, mina=0.012791, maxb=1.0179, minb=-0.0018507, out_swing_pct=92.792, isupply=-0.0014839, 
idd_ma=1.4839
buf slow_cold temp=-20: qproduct=5.0588e-10, qnorm=1.6074e-08, cin_ff=31.471, tina=4.7833e-09, 
tinb=4.892e-09, touta=4.7454e-09, toutb=4.8543e-09, dela=1.7952e-10, delb=1.7967e-10, delay_ps=179.52, 
skew_ps=-0.15188, maxa=1.0149, mina=0.012791, maxb=1.0179, minb=-0.0018507, out_swing_pct=92.792, 
isupply=-0.0014839, idd_ma=1.4839
buf slow_cold temp=85: qproduct=5.058e-10, qnorm=1.6073e-08, cin_ff=31.469, tina=4.7833e-09, tinb=4.892e-09, 
touta=4.7496e-09, toutb=4.8588e-09, dela=1.8366e-10, delb=1.8423e-10, delay_ps=183.66, skew_ps=-0.57424, 
maxa=0.90094, mina=0.15827, maxb=0.90347, minb=0.1356, out_swing_pct=68.766, isupply=-0.0015868, idd_ma=1.5868
buf slow_cold vdd=1.08: qproduct=5.0588e-10, qnorm=1.6074e-08, cin_ff=31.471, tina=4.7833e-09, 
tinb=4.892e-09, touta=4.7454e-09, toutb=4.8543e-09, dela=1.7952e-10, delb=1.7967e-10, delay_ps=179.52, 
skew_ps=-0.15188, maxa=1.0149, mina=0.012791, maxb=1.0179, minb=-0.0018507, out_swing_pct=92.792, 
isupply=-0.0014839, idd_ma=1.4839
row buf_swing, met on the schematic: 92.7924 % (at least 90) at slow_cold
row buf_swing_slow, missed on the schematic: 68.7656 % (at least 90) at slow_cold temp=85; 2 values from 
68.766 to 92.792, 1 outside
row buf_swing_fast_low, met on the schematic: 92.7924 % (at least 90) at slow_cold vdd=1.08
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
buf fast_hot_low: qproduct=5.6145e-10, qnorm=1.6009e-08, cin_ff=35.071, tina=4.7834e-09, tinb=4.8921e-09, 
touta=4.729e-09, toutb=4.8378e-09, dela=1.6307e-10, delb=1.6313e-10, delay_ps=163.07, skew_ps=-0.06562, 
maxa=1.0264, mina=0.060211, maxb=1.026, minb=0.0604, out_swing_pct=89.407, isupply=-0.0026924, idd_ma=2.6924
buf fast_hot_low temp=-20: qproduct=5.631e-10, qnorm=1.6003e-08, cin_ff=35.188, tina=4.7834e-09, 
tinb=4.8921e-09, touta=4.7282e-09, toutb=4.837e-09, dela=1.622e-10, delb=1.6229e-10, delay_ps=162.2, 
skew_ps=-0.090086, maxa=1.1032, mina=-0.013286, maxb=1.1031, minb=-0.013173, out_swing_pct=103.36, 
isupply=-0.0025123, idd_ma=2.5123
buf fast_hot_low temp=85: qproduct=5.6145e-10, qnorm=1.6009e-08, cin_ff=35.071, tina=4.7834e-09, 
tinb=4.8921e-09, touta=4.729e-09, toutb=4.8378e-09, dela=1.6307e-10, delb=1.6313e-10, delay_ps=163.07, 
skew_ps=-0.06562, maxa=1.0264, mina=0.060211, maxb=1.026, minb=0.0604, out_swing_pct=89.407, 
isupply=-0.0026924, idd_ma=2.6924
buf fast_hot_low vdd=1.08: qproduct=5.6145e-10, qnorm=1.6009e-08, cin_ff=35.071, tina=4.7834e-09, 
tinb=4.8921e-09, touta=4.729e-09, toutb=4.8378e-09, dela=1.6307e-10, delb=1.6313e-10, delay_ps=163.07, 
skew_ps=-0.06562, maxa=1.0264, mina=0.060211, maxb=1.026, minb=0.0604, out_swing_pct=89.407, 
isupply=-0.0026924, idd_ma=2.6924
row buf_swing, missed on the schematic: 89.407 % (at least 90) at fast_hot_low
row buf_swing_slow, missed on the schematic: 89.407 % (at least 90) at fast_hot_low temp=85; 2 values from 
89.407 to 103.36, 1 outside
row buf_swing_fast_low, missed on the schematic: 89.407 % (at least 90) at fast_hot_low vdd=1.08
exit 1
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
buf slow_hot_low: qproduct=5.058e-10, qnorm=1.6073e-08, cin_ff=31.469, tina=4.7833e-09, tinb=4.892e-09, 
touta=4.7496e-09, toutb=4.8588e-09, dela=1.8366e-10, delb=1.8423e-10, delay_ps=183.66, skew_ps=-0.57424, 
maxa=0.90094, mina=0.15827, maxb=0.90347, minb=0.1356, out_swing_pct=68.766, isupply=-0.0015868, idd_ma=1.5868
buf slow_hot_low temp=-20: qproduct=5.0588e-10, qnorm=1.6074e-08, cin_ff=31.471, tina=4.7833e-09, 
tinb=4.892e-09, touta=4.7454e-09, toutb=4.8543e-09, dela=1.7952e-10, delb=1.7967e-10, delay_ps=179.52, 
skew_ps=-0.15188, maxa=1.0149, mina=0.012791, maxb=1.0179, minb=-0.0018507, out_swing_pct=92.792, 
isupply=-0.0014839, idd_ma=1.4839
buf slow_hot_low temp=85: qproduct=5.058e-10, qnorm=1.6073e-08, cin_ff=31.469, tina=4.7833e-09, 
tinb=4.892e-09, touta=4.7496e-09, toutb=4.8588e-09, dela=1.8366e-10, delb=1.8423e-10, delay_ps=183.66, 
skew_ps=-0.57424, maxa=0.90094, mina=0.15827, maxb=0.90347, minb=0.1356, out_swing_pct=68.766, 
isupply=-0.0015868, idd_ma=1.5868
buf slow_hot_low vdd=1.08: qproduct=5.058e-10, qnorm=1.6073e-08, cin_ff=31.469, tina=4.7833e-09, 
tinb=4.892e-09, touta=4.7496e-09, toutb=4.8588e-09, dela=1.8366e-10, delb=1.8423e-10, delay_ps=183.66, 
skew_ps=-0.57424, maxa=0.90094, mina=0.15827, maxb=0.90347, minb=0.1356, out_swing_pct=68.766, 
isupply=-0.0015868, idd_ma=1.5868
row buf_swing, missed on the schematic: 68.7656 % (at least 90) at slow_hot_low
row buf_swing_slow, missed on the schematic: 68.7656 % (at least 90) at slow_hot_low temp=85; 2 values from 
68.766 to 92.792, 1 outside
row buf_swing_fast_low, missed on the schematic: 68.7656 % (at least 90) at slow_hot_low vdd=1.08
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
buf slow_bcs: qproduct=5.2022e-10, qnorm=1.604e-08, cin_ff=32.433, tina=4.7833e-09, tinb=4.892e-09, 
touta=4.7481e-09, toutb=4.8572e-09, dela=1.8215e-10, delb=1.8257e-10, delay_ps=182.15, skew_ps=-0.42402, 
maxa=0.97564, mina=0.2045, maxb=0.97955, minb=0.2078, out_swing_pct=71.402, isupply=-0.0017523, idd_ma=1.7523
buf slow_bcs temp=-20: qproduct=5.2022e-10, qnorm=1.604e-08, cin_ff=32.433, tina=4.7833e-09, tinb=4.892e-09, 
touta=4.7481e-09, toutb=4.8572e-09, dela=1.8215e-10, delb=1.8257e-10, delay_ps=182.15, skew_ps=-0.42402, 
maxa=0.97564, mina=0.2045, maxb=0.97955, minb=0.2078, out_swing_pct=71.402, isupply=-0.0017523, idd_ma=1.7523
buf slow_bcs temp=85: qproduct=5.1902e-10, qnorm=1.6041e-08, cin_ff=32.355, tina=4.7833e-09, tinb=4.892e-09, 
touta=4.7472e-09, toutb=4.8561e-09, dela=1.8125e-10, delb=1.8153e-10, delay_ps=181.25, skew_ps=-0.27797, 
maxa=0.84584, mina=0.28311, maxb=0.84901, minb=0.28451, out_swing_pct=52.104, isupply=-0.0018501, 
idd_ma=1.8501
buf slow_bcs vdd=1.08: qproduct=5.2022e-10, qnorm=1.604e-08, cin_ff=32.433, tina=4.7833e-09, tinb=4.892e-09, 
touta=4.7481e-09, toutb=4.8572e-09, dela=1.8215e-10, delb=1.8257e-10, delay_ps=182.15, skew_ps=-0.42402, 
maxa=0.97564, mina=0.2045, maxb=0.97955, minb=0.2078, out_swing_pct=71.402, isupply=-0.0017523, idd_ma=1.7523
row buf_swing, missed on the schematic: 71.4018 % (at least 90) at slow_bcs
row buf_swing_slow, missed on the schematic: 52.1044 % (at least 90) at slow_bcs temp=85; 2 values from 
52.104 to 71.402, 2 outside
row buf_swing_fast_low, missed on the schematic: 71.4018 % (at least 90) at slow_bcs vdd=1.08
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
buf fast_wcs: qproduct=5.6405e-10, qnorm=1.6004e-08, cin_ff=35.243, tina=4.7834e-09, tinb=4.8921e-09, 
touta=4.7261e-09, toutb=4.8348e-09, dela=1.6014e-10, delb=1.6012e-10, delay_ps=160.14, skew_ps=0.019062, 
maxa=1.3147, mina=-0.0072789, maxb=1.3148, minb=-0.0068587, out_swing_pct=100.13, isupply=-0.0033513, 
idd_ma=3.3513
buf fast_wcs temp=-20: qproduct=5.6812e-10, qnorm=1.5998e-08, cin_ff=35.513, tina=4.7834e-09, 
tinb=4.8921e-09, touta=4.7225e-09, toutb=4.8311e-09, dela=1.5651e-10, delb=1.5646e-10, delay_ps=156.51, 
skew_ps=0.051673, maxa=1.3511, mina=-0.029673, maxb=1.3513, minb=-0.029584, out_swing_pct=104.61, 
isupply=-0.0031379, idd_ma=3.1379
buf fast_wcs temp=85: qproduct=5.6405e-10, qnorm=1.6004e-08, cin_ff=35.243, tina=4.7834e-09, tinb=4.8921e-09, 
touta=4.7261e-09, toutb=4.8348e-09, dela=1.6014e-10, delb=1.6012e-10, delay_ps=160.14, skew_ps=0.019062, 
maxa=1.3147, mina=-0.0072789, maxb=1.3148, minb=-0.0068587, out_swing_pct=100.13, isupply=-0.0033513, 
idd_ma=3.3513
buf fast_wcs vdd=1.08: qproduct=5.4296e-10, qnorm=1.6039e-08, cin_ff=33.852, tina=4.7833e-09, tinb=4.892e-09, 
touta=4.7441e-09, toutb=4.8529e-09, dela=1.7815e-10, delb=1.7825e-10, delay_ps=178.15, skew_ps=-0.10349, 
maxa=1.0255, mina=0.045264, maxb=1.0257, minb=0.043554, out_swing_pct=90.763, isupply=-0.0023218, 
idd_ma=2.3218
row buf_swing, met on the schematic: 100.127 % (at least 90) at fast_wcs
row buf_swing_slow, met on the schematic: 100.127 % (at least 90) at fast_wcs temp=85; 2 values from 100.13 
to 104.61
row buf_swing_fast_low, met on the schematic: 90.7635 % (at least 90) at fast_wcs vdd=1.08
```

## Whole ring on the extracted core

The whole-ring benches (osc_high osc_low) ran once at each crossing on the configuration's default view,
which is the extracted core with its fingers merged, together with the schematic tap buffers and the
line model. Every row on their figures is printed at every crossing against its own limit. That
includes the rows that the specification sets at the slow corner alone (start-up and swing) or at
typical alone (supply current and the typical clock rows), so a miss of one of those away from its
own corner is listed here but is not a miss of the specification.

The row lines that say missed, and the runs that ended with an error status:

```
row clock_high_tt, missed on the schematic: 85.08259 % (at least 90) at slow_hot_low
row clock_high, missed on the schematic: 85.08259 % (at least 90) at slow_hot_low
osc_high at slow_hot_low: exit 1
row idd_high, missed on the schematic: 21.64759 mA (at most 20) at fast_wcs
osc_high at fast_wcs: exit 1
row idd_low, missed on the schematic: 20.50914 mA (at most 20) at fast_wcs
osc_low at fast_wcs: exit 1
```

### slow_cold

`signoff sim osc_high --corner slow_cold --samples 0`

```
osc_high slow_cold: vsup=1.08, tten=2.2929e-09, e0a=2.6187e-08, e0b=2.6875e-08, e90a=2.6016e-08, 
e90b=2.6703e-08, e180a=2.6073e-08, e180b=2.6761e-08, e270a=2.613e-08, e270b=2.6818e-08, swing0=1.5819, 
swing4=1.5864, ten=1.028e-09, tgrow=3.3851e-09, idd=-0.0148, out0=1.0957, out90=1.0957, out180=1.0956, 
out270=1.0957, freq_ghz=4.3613, clockwise=1, phase_err_deg=0.4043, start_ns=2.3571, swing_mvpp=1581.9, 
idd_ma=14.8, out_swing_pct=101.45, lag1=90.31, lag2=89.635, lag3=90.404, lag4=89.651
row clock_high_tt, met on the schematic: 101.4463 % (at least 90) at slow_cold
row clock_high, met on the schematic: 101.4463 % (at least 90) at slow_cold
row freq_high, met on the schematic: 4.361287 GHz (at least 4, at most 5.2) at slow_cold
row cw_high, met on the schematic: 1 (at least 1) at slow_cold
row start_high, met on the schematic: 2.357092 ns (at most 20) at slow_cold
row phase_high, met on the schematic: 0.4043 deg (at most 8) at slow_cold
row swing_high, met on the schematic: 1581.905 mV (at least 600) at slow_cold
row idd_high, met on the schematic: 14.79981 mA (at most 20) at slow_cold
row phase_high_fine, met on the schematic: 0.4043 deg (at most 3) at slow_cold
```

`signoff sim osc_low --corner slow_cold --samples 0`

```
osc_low slow_cold: vsup=1.08, tten=3.3397e-09, e0a=2.6313e-08, e0b=2.7315e-08, e90a=2.6063e-08, 
e90b=2.7065e-08, e180a=2.6146e-08, e180b=2.7148e-08, e270a=2.623e-08, e270b=2.7232e-08, swing0=0.89475, 
swing4=0.89352, ten=1.028e-09, tgrow=7.8074e-09, idd=-0.014604, out0=1.2221, out90=1.2221, out180=1.2222, 
out270=1.2221, freq_ghz=2.9943, clockwise=1, phase_err_deg=0.2821, start_ns=6.7794, swing_mvpp=893.52, 
idd_ma=14.604, out_swing_pct=113.15, lag1=90.253, lag2=89.727, lag3=90.282, lag4=89.738
row clock_low_tt, met on the schematic: 113.1537 % (at least 90) at slow_cold
row clock_low, met on the schematic: 113.1537 % (at least 90) at slow_cold
row freq_low, met on the schematic: 2.994253 GHz (at least 2.6, at most 3.6) at slow_cold
row cw_low, met on the schematic: 1 (at least 1) at slow_cold
row start_low, met on the schematic: 6.779377 ns (at most 20) at slow_cold
row phase_low, met on the schematic: 0.2821 deg (at most 8) at slow_cold
row swing_low, met on the schematic: 893.5172 mV (at least 600) at slow_cold
row idd_low, met on the schematic: 14.60352 mA (at most 20) at slow_cold
row phase_low_fine, met on the schematic: 0.2821 deg (at most 3) at slow_cold
```

### fast_hot_low

`signoff sim osc_high --corner fast_hot_low --samples 0`

```
osc_high fast_hot_low: vsup=1.08, tten=2.1611e-09, e0a=2.6023e-08, e0b=2.6671e-08, e90a=2.6077e-08, 
e90b=2.6725e-08, e180a=2.6131e-08, e180b=2.6779e-08, e270a=2.6185e-08, e270b=2.6833e-08, swing0=1.6557, 
swing4=1.6534, ten=1.0282e-09, tgrow=2.8265e-09, idd=-0.017552, out0=1.0744, out90=1.0745, out180=1.0744, 
out270=1.0744, freq_ghz=4.6273, clockwise=1, phase_err_deg=0.3283, start_ns=1.7983, swing_mvpp=1653.4, 
idd_ma=17.552, out_swing_pct=99.479, lag1=89.672, lag2=90.305, lag3=89.73, lag4=90.293
row clock_high_tt, met on the schematic: 99.4787 % (at least 90) at fast_hot_low
row clock_high, met on the schematic: 99.4787 % (at least 90) at fast_hot_low
row freq_high, met on the schematic: 4.627312 GHz (at least 4, at most 5.2) at fast_hot_low
row cw_high, met on the schematic: 1 (at least 1) at fast_hot_low
row start_high, met on the schematic: 1.798297 ns (at most 20) at fast_hot_low
row phase_high, met on the schematic: 0.3283 deg (at most 8) at fast_hot_low
row swing_high, met on the schematic: 1653.419 mV (at least 600) at fast_hot_low
row idd_high, met on the schematic: 17.55249 mA (at most 20) at fast_hot_low
row phase_high_fine, met on the schematic: 0.3283 deg (at most 3) at fast_hot_low
```

`signoff sim osc_low --corner fast_hot_low --samples 0`

```
osc_low fast_hot_low: vsup=1.08, tten=3.0647e-09, e0a=2.601e-08, e0b=2.6929e-08, e90a=2.6086e-08, 
e90b=2.7006e-08, e180a=2.6163e-08, e180b=2.7083e-08, e270a=2.6239e-08, e270b=2.7159e-08, swing0=1.1932, 
swing4=1.1954, ten=1.0282e-09, tgrow=5.6974e-09, idd=-0.017751, out0=1.1356, out90=1.1357, out180=1.1356, 
out270=1.1357, freq_ghz=3.2629, clockwise=1, phase_err_deg=0.3093, start_ns=4.6692, swing_mvpp=1193.2, 
idd_ma=17.751, out_swing_pct=105.15, lag1=89.691, lag2=90.296, lag3=89.726, lag4=90.288
row clock_low_tt, met on the schematic: 105.15 % (at least 90) at fast_hot_low
row clock_low, met on the schematic: 105.15 % (at least 90) at fast_hot_low
row freq_low, met on the schematic: 3.262928 GHz (at least 2.6, at most 3.6) at fast_hot_low
row cw_low, met on the schematic: 1 (at least 1) at fast_hot_low
row start_low, met on the schematic: 4.669168 ns (at most 20) at fast_hot_low
row phase_low, met on the schematic: 0.3093 deg (at most 8) at fast_hot_low
row swing_low, met on the schematic: 1193.187 mV (at least 600) at fast_hot_low
row idd_low, met on the schematic: 17.75065 mA (at most 20) at fast_hot_low
row phase_low_fine, met on the schematic: 0.3093 deg (at most 3) at fast_hot_low
```

### slow_hot_low

`signoff sim osc_high --corner slow_hot_low --samples 0`

```
osc_high slow_hot_low: vsup=1.08, tten=2.2949e-09, e0a=2.6218e-08, e0b=2.6906e-08, e90a=2.6046e-08, 
e90b=2.6734e-08, e180a=2.6103e-08, e180b=2.6791e-08, e270a=2.616e-08, e270b=2.6849e-08, swing0=1.5246, 
swing4=1.5285, ten=1.0281e-09, tgrow=3.6287e-09, idd=-0.014443, out0=0.91899, out90=0.91905, out180=0.91894, 
out270=0.91889, freq_ghz=4.3576, clockwise=1, phase_err_deg=0.3896, start_ns=2.6006, swing_mvpp=1524.6, 
idd_ma=14.443, out_swing_pct=85.083, lag1=90.29, lag2=89.652, lag3=90.39, lag4=89.668
row clock_high_tt, missed on the schematic: 85.08259 % (at least 90) at slow_hot_low
row clock_high, missed on the schematic: 85.08259 % (at least 90) at slow_hot_low
row freq_high, met on the schematic: 4.357553 GHz (at least 4, at most 5.2) at slow_hot_low
row cw_high, met on the schematic: 1 (at least 1) at slow_hot_low
row start_high, met on the schematic: 2.600641 ns (at most 20) at slow_hot_low
row phase_high, met on the schematic: 0.3896 deg (at most 8) at slow_hot_low
row swing_high, met on the schematic: 1524.61 mV (at least 600) at slow_hot_low
row idd_high, met on the schematic: 14.44327 mA (at most 20) at slow_hot_low
row phase_high_fine, met on the schematic: 0.3896 deg (at most 3) at slow_hot_low
exit 1
```

`signoff sim osc_low --corner slow_hot_low --samples 0`

```
osc_low slow_hot_low: vsup=1.08, tten=3.3393e-09, e0a=2.632e-08, e0b=2.7322e-08, e90a=2.607e-08, 
e90b=2.7071e-08, e180a=2.6153e-08, e180b=2.7155e-08, e270a=2.6237e-08, e270b=2.7238e-08, swing0=0.79432, 
swing4=0.79291, ten=1.0281e-09, tgrow=1.1804e-08, idd=-0.01452, out0=1.1453, out90=1.1452, out180=1.1454, 
out270=1.1452, freq_ghz=2.9946, clockwise=1, phase_err_deg=0.2608, start_ns=10.776, swing_mvpp=792.91, 
idd_ma=14.52, out_swing_pct=106.04, lag1=90.225, lag2=89.76, lag3=90.261, lag4=89.754
row clock_low_tt, met on the schematic: 106.037 % (at least 90) at slow_hot_low
row clock_low, met on the schematic: 106.037 % (at least 90) at slow_hot_low
row freq_low, met on the schematic: 2.99462 GHz (at least 2.6, at most 3.6) at slow_hot_low
row cw_low, met on the schematic: 1 (at least 1) at slow_hot_low
row start_low, met on the schematic: 10.77555 ns (at most 20) at slow_hot_low
row phase_low, met on the schematic: 0.2608 deg (at most 8) at slow_hot_low
row swing_low, met on the schematic: 792.9108 mV (at least 600) at slow_hot_low
row idd_low, met on the schematic: 14.51991 mA (at most 20) at slow_hot_low
row phase_low_fine, met on the schematic: 0.2608 deg (at most 3) at slow_hot_low
```

### slow_bcs

`signoff sim osc_high --corner slow_bcs --samples 0`

```
osc_high slow_bcs: vsup=1.08, tten=2.1705e-09, e0a=2.6149e-08, e0b=2.68e-08, e90a=2.6203e-08, 
e90b=2.6854e-08, e180a=2.6041e-08, e180b=2.6692e-08, e270a=2.6095e-08, e270b=2.6746e-08, swing0=1.6291, 
swing4=1.6283, ten=1.028e-09, tgrow=3.2637e-09, idd=-0.014633, out0=0.98967, out90=0.9899, out180=0.98977, 
out270=0.98989, freq_ghz=4.6072, clockwise=1, phase_err_deg=0.5191, start_ns=2.2356, swing_mvpp=1628.3, 
idd_ma=14.633, out_swing_pct=91.636, lag1=89.481, lag2=90.462, lag3=89.58, lag4=90.476
row clock_high_tt, met on the schematic: 91.63565 % (at least 90) at slow_bcs
row clock_high, met on the schematic: 91.63565 % (at least 90) at slow_bcs
row freq_high, met on the schematic: 4.607195 GHz (at least 4, at most 5.2) at slow_bcs
row cw_high, met on the schematic: 1 (at least 1) at slow_bcs
row start_high, met on the schematic: 2.235628 ns (at most 20) at slow_bcs
row phase_high, met on the schematic: 0.5191 deg (at most 8) at slow_bcs
row swing_high, met on the schematic: 1628.282 mV (at least 600) at slow_bcs
row idd_high, met on the schematic: 14.63346 mA (at most 20) at slow_bcs
row phase_high_fine, met on the schematic: 0.5191 deg (at most 3) at slow_bcs
```

`signoff sim osc_low --corner slow_bcs --samples 0`

```
osc_low slow_bcs: vsup=1.08, tten=3.0664e-09, e0a=2.6068e-08, e0b=2.6987e-08, e90a=2.6144e-08, 
e90b=2.7064e-08, e180a=2.6221e-08, e180b=2.7141e-08, e270a=2.6297e-08, e270b=2.7217e-08, swing0=1.0569, 
swing4=1.0601, ten=1.028e-09, tgrow=6.6228e-09, idd=-0.014662, out0=1.1987, out90=1.1989, out180=1.1988, 
out270=1.1989, freq_ghz=3.2611, clockwise=1, phase_err_deg=0.3477, start_ns=5.5948, swing_mvpp=1056.9, 
idd_ma=14.662, out_swing_pct=110.99, lag1=89.652, lag2=90.339, lag3=89.688, lag4=90.321
row clock_low_tt, met on the schematic: 110.9944 % (at least 90) at slow_bcs
row clock_low, met on the schematic: 110.9944 % (at least 90) at slow_bcs
row freq_low, met on the schematic: 3.261103 GHz (at least 2.6, at most 3.6) at slow_bcs
row cw_low, met on the schematic: 1 (at least 1) at slow_bcs
row start_low, met on the schematic: 5.594763 ns (at most 20) at slow_bcs
row phase_low, met on the schematic: 0.3477 deg (at most 8) at slow_bcs
row swing_low, met on the schematic: 1056.938 mV (at least 600) at slow_bcs
row idd_low, met on the schematic: 14.6619 mA (at most 20) at slow_bcs
row phase_low_fine, met on the schematic: 0.3477 deg (at most 3) at slow_bcs
```

### fast_wcs

`signoff sim osc_high --corner fast_wcs --samples 0`

```
osc_high fast_wcs: vsup=1.32, tten=2.273e-09, e0a=2.6143e-08, e0b=2.6825e-08, e90a=2.62e-08, e90b=2.6882e-08, 
e180a=2.6029e-08, e180b=2.6711e-08, e270a=2.6086e-08, e270b=2.6768e-08, swing0=1.9007, swing4=1.9064, 
ten=1.0283e-09, tgrow=2.4605e-09, idd=-0.021648, out0=1.3872, out90=1.3872, out180=1.3872, out270=1.3872, 
freq_ghz=4.3994, clockwise=1, phase_err_deg=0.2127, start_ns=1.4322, swing_mvpp=1900.7, idd_ma=21.648, 
out_swing_pct=105.09, lag1=90.157, lag2=89.805, lag3=90.213, lag4=89.825
row clock_high_tt, met on the schematic: 105.0879 % (at least 90) at fast_wcs
row clock_high, met on the schematic: 105.0879 % (at least 90) at fast_wcs
row freq_high, met on the schematic: 4.399418 GHz (at least 4, at most 5.2) at fast_wcs
row cw_high, met on the schematic: 1 (at least 1) at fast_wcs
row start_high, met on the schematic: 1.432162 ns (at most 20) at fast_wcs
row phase_high, met on the schematic: 0.2127 deg (at most 8) at fast_wcs
row swing_high, met on the schematic: 1900.734 mV (at least 600) at fast_wcs
row idd_high, missed on the schematic: 21.64759 mA (at most 20) at fast_wcs
row phase_high_fine, met on the schematic: 0.2127 deg (at most 3) at fast_wcs
exit 1
```

`signoff sim osc_low --corner fast_wcs --samples 0`

```
osc_low fast_wcs: vsup=1.32, tten=3.3384e-09, e0a=2.6222e-08, e0b=2.7223e-08, e90a=2.6305e-08, 
e90b=2.7307e-08, e180a=2.6055e-08, e180b=2.7056e-08, e270a=2.6138e-08, e270b=2.714e-08, swing0=1.2459, 
swing4=1.2451, ten=1.0283e-09, tgrow=5.1169e-09, idd=-0.020509, out0=1.3942, out90=1.3942, out180=1.3941, 
out270=1.3941, freq_ghz=2.9954, clockwise=1, phase_err_deg=0.2467, start_ns=4.0886, swing_mvpp=1245.1, 
idd_ma=20.509, out_swing_pct=105.61, lag1=90.209, lag2=89.777, lag3=90.247, lag4=89.767
row clock_low_tt, met on the schematic: 105.6129 % (at least 90) at fast_wcs
row clock_low, met on the schematic: 105.6129 % (at least 90) at fast_wcs
row freq_low, met on the schematic: 2.995404 GHz (at least 2.6, at most 3.6) at fast_wcs
row cw_low, met on the schematic: 1 (at least 1) at fast_wcs
row start_low, met on the schematic: 4.088604 ns (at most 20) at fast_wcs
row phase_low, met on the schematic: 0.2467 deg (at most 8) at fast_wcs
row swing_low, met on the schematic: 1245.06 mV (at least 600) at fast_wcs
row idd_low, missed on the schematic: 20.50914 mA (at most 20) at fast_wcs
row phase_low_fine, met on the schematic: 0.2467 deg (at most 3) at fast_wcs
exit 1
```
