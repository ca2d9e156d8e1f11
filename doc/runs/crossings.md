# Block benches at the crossings

Made by `make crossings` (scripts/crossings.sh) on "README and review figures from the final clean-clone run". Each block's shortest bench ran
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
row buf_swing, met on the schematic: 92.7924 % (at least 90) at slow_cold
row buf_swing_slow, missed on the schematic: 68.7656 % (at least 90) at slow_cold temp=85; 2 values from 
68.766 to 92.792, 1 outside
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
row buf_swing, missed on the schematic: 89.407 % (at least 90) at fast_hot_low
row buf_swing_slow, missed on the schematic: 89.407 % (at least 90) at fast_hot_low temp=85; 2 values from 
89.407 to 103.36, 1 outside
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
row buf_swing, missed on the schematic: 68.7656 % (at least 90) at slow_hot_low
row buf_swing_slow, missed on the schematic: 68.7656 % (at least 90) at slow_hot_low temp=85; 2 values from 
68.766 to 92.792, 1 outside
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
row buf_swing, missed on the schematic: 71.4018 % (at least 90) at slow_bcs
row buf_swing_slow, missed on the schematic: 52.1044 % (at least 90) at slow_bcs temp=85; 2 values from 
52.104 to 71.402, 2 outside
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
row buf_swing, met on the schematic: 100.127 % (at least 90) at fast_wcs
row buf_swing_slow, met on the schematic: 100.127 % (at least 90) at fast_wcs temp=85; 2 values from 100.13 
to 104.61
```
