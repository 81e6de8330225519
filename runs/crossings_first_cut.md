# Crossing corners of the first cut

Written by make crossings on the first cut's circuits, before the op-amp's tail was mended, and kept for its one miss (tail_headroom at ss_cold_rc_low). It copies what each command below printed.

## openloop

```
$ signoff sim sweeps/crossings.toml openloop
openloop tt: a0=82.207, gain_100k=27.373, unity=9.1036e+05, unity_phase=-196.32, gain_at_120=22.594, a0_db=82.207, gbw_mhz=2.337, phase_margin_unity_deg=-16.317, min_gain_60deg_db=22.594, headroom_v=0.35625, supply_ua=18.395
openloop ss_cold: a0=81.787, gain_100k=25.19, unity=7.8084e+05, unity_phase=-191.43, gain_at_120=20.992, a0_db=81.787, gbw_mhz=1.8175, phase_margin_unity_deg=-11.43, min_gain_60deg_db=20.992, headroom_v=0.15665, supply_ua=14.564
openloop ff_hot: a0=82.275, gain_100k=29.65, unity=1.0643e+06, unity_phase=-202.04, gain_at_120=24.371, a0_db=82.275, gbw_mhz=3.0373, phase_margin_unity_deg=-22.037, min_gain_60deg_db=24.371, headroom_v=0.57231, supply_ua=24.474
openloop ss_hot_low: a0=81.904, gain_100k=27.511, unity=9.0318e+05, unity_phase=-198.18, gain_at_120=23.099, a0_db=81.904, gbw_mhz=2.3743, phase_margin_unity_deg=-18.179, min_gain_60deg_db=23.099, headroom_v=0.2492, supply_ua=20.07
openloop ff_hot_low: a0=80.992, gain_100k=27.187, unity=8.8895e+05, unity_phase=-198.34, gain_at_120=22.807, a0_db=80.992, gbw_mhz=2.2873, phase_margin_unity_deg=-18.335, min_gain_60deg_db=22.807, headroom_v=0.41344, supply_ua=19.849
openloop sf: a0=82.174, gain_100k=27.51, unity=9.1809e+05, unity_phase=-195.86, gain_at_120=22.668, a0_db=82.174, gbw_mhz=2.374, phase_margin_unity_deg=-15.863, min_gain_60deg_db=22.669, headroom_v=0.22224, supply_ua=18.327
openloop fs: a0=81.766, gain_100k=27.159, unity=8.9909e+05, unity_phase=-196.79, gain_at_120=22.455, a0_db=81.766, gbw_mhz=2.2801, phase_margin_unity_deg=-16.785, min_gain_60deg_db=22.455, headroom_v=0.495, supply_ua=18.456
openloop ss_cold_rc_low: a0=81.436, gain_100k=29.276, unity=1.0493e+06, unity_phase=-197.6, gain_at_120=23.657, a0_db=81.436, gbw_mhz=2.9093, phase_margin_unity_deg=-17.605, min_gain_60deg_db=23.657, headroom_v=0.13074, supply_ua=19.768
openloop ff_hot_rc_high: a0=82.917, gain_100k=25.745, unity=8.0664e+05, unity_phase=-195.95, gain_at_120=21.774, a0_db=82.918, gbw_mhz=1.9377, phase_margin_unity_deg=-15.952, min_gain_60deg_db=21.774, headroom_v=0.60303, supply_ua=18.122
row open_loop_gain, met on the schematic: 80.9917 dB (at least 80) at ff_hot_low; 9 values from 80.992 to 82.918
Not a sign-off. Schematic of mudprobe_bias, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.openloop/spec
```

## trim

```
$ signoff sim sweeps/crossings.toml trim
trim tt: f_low_hz=3.2066, f_low_untrimmed_hz=3.2066, code=4, f_low_code0_hz=1.4858, f_low_code1_hz=1.9474, f_low_code2_hz=2.3853, f_low_code3_hz=2.8184, f_low_code4_hz=3.2066, f_low_code5_hz=3.6158, f_low_code6_hz=4.008, f_low_code7_hz=4.3985, leg_vds_v=0.52506
trim ss_cold: f_low_hz=3.1107, f_low_untrimmed_hz=2.745, code=5, f_low_code0_hz=1.2523, f_low_code1_hz=1.6527, f_low_code2_hz=2.0333, f_low_code3_hz=2.4142, f_low_code4_hz=2.745, f_low_code5_hz=3.1107, f_low_code6_hz=3.4585, f_low_code7_hz=3.8097, leg_vds_v=0.30824
trim ff_hot: f_low_hz=3.3209, f_low_untrimmed_hz=3.7719, code=3, f_low_code0_hz=1.7941, f_low_code1_hz=2.327, f_low_code2_hz=2.831, f_low_code3_hz=3.3209, f_low_code4_hz=3.7719, f_low_code5_hz=4.2304, f_low_code6_hz=4.6689, f_low_code7_hz=5.1007, leg_vds_v=0.76805
trim ss_hot_low: f_low_hz=3.2053, f_low_untrimmed_hz=3.2053, code=4, f_low_code0_hz=1.4855, f_low_code1_hz=1.9487, f_low_code2_hz=2.386, f_low_code3_hz=2.8214, f_low_code4_hz=3.2053, f_low_code5_hz=3.6175, f_low_code6_hz=4.01, f_low_code7_hz=4.4047, leg_vds_v=0.43441
trim ff_hot_low: f_low_hz=3.1682, f_low_untrimmed_hz=3.1682, code=4, f_low_code0_hz=1.4953, f_low_code1_hz=1.9478, f_low_code2_hz=2.3746, f_low_code3_hz=2.7948, f_low_code4_hz=3.1682, f_low_code5_hz=3.564, f_low_code6_hz=3.9401, f_low_code7_hz=4.3141, leg_vds_v=0.59917
trim sf: f_low_hz=3.2402, f_low_untrimmed_hz=3.2402, code=4, f_low_code0_hz=1.4845, f_low_code1_hz=1.9547, f_low_code2_hz=2.401, f_low_code3_hz=2.8467, f_low_code4_hz=3.2402, f_low_code5_hz=3.665, f_low_code6_hz=4.0714, f_low_code7_hz=4.4788, leg_vds_v=0.38906
trim fs: f_low_hz=3.1591, f_low_untrimmed_hz=3.1591, code=4, f_low_code0_hz=1.4874, f_low_code1_hz=1.9374, f_low_code2_hz=2.3635, f_low_code3_hz=2.7803, f_low_code4_hz=3.1591, f_low_code5_hz=3.5514, f_low_code6_hz=3.9258, f_low_code7_hz=4.2963, leg_vds_v=0.66604
trim ss_cold_rc_low: f_low_hz=3.1394, f_low_untrimmed_hz=3.568, code=3, f_low_code0_hz=1.6455, f_low_code1_hz=2.1628, f_low_code2_hz=2.6523, f_low_code3_hz=3.1394, f_low_code4_hz=3.568, f_low_code5_hz=4.031, f_low_code6_hz=4.4726, f_low_code7_hz=4.9152, leg_vds_v=0.2942
trim ff_hot_rc_high: f_low_hz=3.339, f_low_untrimmed_hz=2.9684, code=5, f_low_code0_hz=1.3948, f_low_code1_hz=1.8169, f_low_code2_hz=2.2182, f_low_code3_hz=2.6116, f_low_code4_hz=2.9684, f_low_code5_hz=3.339, f_low_code6_hz=3.6947, f_low_code7_hz=4.0464, leg_vds_v=0.78332
row f_low, met on the schematic: 3.11071 Hz (at least 1, at most 10) at ss_cold; 9 values from 3.1107 to 3.339
row f_low_untrimmed, measured on the schematic: 3.20655 Hz (no limit) at tt; 9 values from 2.745 to 3.7719
row trim_legs, met on the schematic: 0.294203 V (at least 0.1) at ss_cold_rc_low; 9 values from 0.2942 to 0.78332
Not a sign-off. Schematic of mudprobe_bias, mudprobe_clamp, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.trim/spec
```

## stability

```
$ signoff sim sweeps/crossings.toml stability
stability tt: loop_low=58.24, crossover=26878, crossover_phase=-86.411, phase_margin_deg=93.589
stability ss_cold: loop_low=57.62, crossover=20803, crossover_phase=-86.662, phase_margin_deg=93.338
stability ff_hot: loop_low=58.458, crossover=35250, crossover_phase=-86.012, phase_margin_deg=93.988
stability ss_hot_low: loop_low=57.53, crossover=27390, crossover_phase=-86.521, phase_margin_deg=93.479
stability ff_hot_low: loop_low=56.519, crossover=26365, crossover_phase=-86.487, phase_margin_deg=93.513
stability sf: loop_low=58.218, crossover=27296, crossover_phase=-86.456, phase_margin_deg=93.544
stability fs: loop_low=57.792, crossover=26252, crossover_phase=-86.329, phase_margin_deg=93.671
stability ss_cold_rc_low: loop_low=57.72, crossover=34039, crossover_phase=-85.342, phase_margin_deg=94.658
stability ff_hot_rc_high: loop_low=58.635, crossover=22004, crossover_phase=-87.288, phase_margin_deg=92.713
row stability, met on the schematic: 92.7125 deg (at least 60) at ff_hot_rc_high; 9 values from 92.713 to 94.658
Not a sign-off. Schematic of mudprobe_bias, mudprobe_clamp, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.stability/spec
```

## startup

```
$ signoff sim sweeps/crossings.toml startup
startup tt: ramp_time=1.5932e-05, ramp_final=1.0277e-06, time_us=7.7089..15.932, zero_time=7.7089e-06, zero_final=1.0277e-06
startup ss_cold: ramp_time=2.1563e-05, ramp_final=8.1764e-07, time_us=13.036..21.563, zero_time=1.3035e-05, zero_final=8.1764e-07
startup ff_hot: ramp_time=1.2897e-05, ramp_final=1.3625e-06, time_us=5.0154..12.897, zero_time=5.0154e-06, zero_final=1.3625e-06
startup ss_hot_low: ramp_time=1.8867e-05, ramp_final=1.1227e-06, time_us=10.526..18.867, zero_time=1.0526e-05, zero_final=1.1227e-06
startup ff_hot_low: ramp_time=1.6876e-05, ramp_final=1.1081e-06, time_us=8.5788..16.876, zero_time=8.5788e-06, zero_final=1.1081e-06
startup sf: ramp_time=1.6639e-05, ramp_final=1.0261e-06, time_us=8.3354..16.639, zero_time=8.3354e-06, zero_final=1.0261e-06
startup fs: ramp_time=1.5502e-05, ramp_final=1.0294e-06, time_us=7.2699..15.502, zero_time=7.27e-06, zero_final=1.0294e-06
startup ss_cold_rc_low: ramp_time=2.0685e-05, ramp_final=1.1105e-06, time_us=12.153..20.685, zero_time=1.2153e-05, zero_final=1.1105e-06
startup ff_hot_rc_high: ramp_time=1.2804e-05, ramp_final=1.0084e-06, time_us=0.52369..12.804, zero_time=5.2369e-07, zero_final=1.0084e-06
row startup, met on the schematic: 21.5627 us (at most 100) at ss_cold; 18 values from 0.52369 to 21.563
Not a sign-off. Schematic of mudprobe_bias, mudprobe_clamp, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.startup/spec
```

## ac

```
$ signoff sim sweeps/crossings.toml ac
ac tt: gain_db=39.906, f_high_hz=26530
ac ss_cold: gain_db=39.901, f_high_hz=20426
ac ff_hot: gain_db=39.905, f_high_hz=35073
ac ss_hot_low: gain_db=39.904, f_high_hz=27422
ac ff_hot_low: gain_db=39.895, f_high_hz=26100
ac sf: gain_db=39.906, f_high_hz=26977
ac fs: gain_db=39.902, f_high_hz=25851
ac ss_cold_rc_low: gain_db=39.899, f_high_hz=33310
ac ff_hot_rc_high: gain_db=39.91, f_high_hz=21906
row gain_1k, met on the schematic: 39.89501 dB (at least 39.3, at most 40.7) at ff_hot_low; 9 values from 39.895 to 39.91
row f_high, met on the schematic: 20426.37 Hz (at least 7500) at ss_cold; 9 values from 20426 to 35073
Not a sign-off. Schematic of mudprobe_bias, mudprobe_clamp, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.ac/spec
```

## noise

```
$ signoff sim sweeps/crossings.toml noise
noise tt: check=98.849, in_uvrms=2.9648
noise ss_cold: check=98.739, in_uvrms=3.0371
noise ff_hot: check=98.874, in_uvrms=2.9281
noise ss_hot_low: check=98.833, in_uvrms=3.0519
noise ff_hot_low: check=98.724, in_uvrms=3.1723
noise sf: check=98.852, in_uvrms=2.9098
noise fs: check=98.798, in_uvrms=3.0395
noise ss_cold_rc_low: check=98.798, in_uvrms=2.6696
noise ff_hot_rc_high: check=98.864, in_uvrms=3.3055
row noise, met on the schematic: 3.30549 uVrms (at most 6) at ff_hot_rc_high; 9 values from 2.6696 to 3.3055
Not a sign-off. Schematic of mudprobe_bias, mudprobe_clamp, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.noise/spec
```

## psrr

```
$ signoff sim sweeps/crossings.toml psrr
psrr tt: gain_signal=98.919, gain_vdd=0.0056389, gain_vss=0.033222, gain_tracking=48.957, vdd_db=84.882, vss_db=69.477, vdd_tracking_db=6.1092
psrr ss_cold: gain_signal=98.862, gain_vdd=0.0055782, gain_vss=0.043288, gain_tracking=48.929, vdd_db=84.971, vss_db=67.173, vdd_tracking_db=6.1093
psrr ff_hot: gain_signal=98.913, gain_vdd=0.0057013, gain_vss=0.024922, gain_tracking=48.954, vdd_db=84.786, vss_db=71.974, vdd_tracking_db=6.1093
psrr ss_hot_low: gain_signal=98.9, gain_vdd=0.0058622, gain_vss=0.031992, gain_tracking=48.948, vdd_db=84.543, vss_db=69.803, vdd_tracking_db=6.1093
psrr ff_hot_low: gain_signal=98.795, gain_vdd=0.0063462, gain_vss=0.033635, gain_tracking=48.895, vdd_db=83.844, vss_db=69.359, vdd_tracking_db=6.1094
psrr sf: gain_signal=98.923, gain_vdd=0.0052549, gain_vss=0.032675, gain_tracking=48.959, vdd_db=85.495, vss_db=69.622, vdd_tracking_db=6.1092
psrr fs: gain_signal=98.871, gain_vdd=0.0059832, gain_vss=0.034065, gain_tracking=48.933, vdd_db=84.363, vss_db=69.255, vdd_tracking_db=6.1093
psrr ss_cold_rc_low: gain_signal=98.841, gain_vdd=0.0054996, gain_vss=0.025587, gain_tracking=48.918, vdd_db=85.092, vss_db=71.738, vdd_tracking_db=6.1094
psrr ff_hot_rc_high: gain_signal=98.969, gain_vdd=0.0054951, gain_vss=0.041168, gain_tracking=48.983, vdd_db=85.111, vss_db=67.619, vdd_tracking_db=6.1091
row psrr_vdd, met on the schematic: 83.8444 dB (at least 50) at ff_hot_low; 9 values from 83.844 to 85.495
row psrr_vss, met on the schematic: 67.1733 dB (at least 50) at ss_cold; 9 values from 67.173 to 71.974
Not a sign-off. Schematic of mudprobe_bias, mudprobe_clamp, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.psrr/spec
```

## tran

```
$ signoff sim sweeps/crossings.toml tran
tran tt vdc=-0.2: in_start=-0.19932, in_s=1.2501e-07, in_c=-2.0365e-12, out_s=1.404e-05, out_c=-6.1862e-07, trend_s=-1.5914e-06, trend_c=9.245e-10, out_first=0.88029, out_last=0.87069, gain_db=39.9, mean_power=3.7039e-05, power_uw=37.039, headroom_v=0.35707, input_error=-0.00024769, input_error_mv=0.24769, output_mean=0.8751
tran tt vdc=0.2: in_start=0.19791, in_s=1.2501e-07, in_c=-2.0365e-12, out_s=1.404e-05, out_c=-6.1862e-07, trend_s=-1.5914e-06, trend_c=9.245e-10, out_first=0.88029, out_last=0.87069, gain_db=39.9, mean_power=3.7039e-05, power_uw=37.039, headroom_v=0.35707, input_error=-0.00024769, input_error_mv=0.24769, output_mean=0.8751
tran ss_cold vdc=-0.2: in_start=-0.19935, in_s=1.25e-07, in_c=-2.4753e-13, out_s=1.3957e-05, out_c=-6.6299e-07, trend_s=-1.5915e-06, trend_c=2.4294e-10, out_first=0.79226, out_last=0.78312, gain_db=39.901, mean_power=2.6357e-05, power_uw=26.357, headroom_v=0.15738, input_error=-0.00022884, input_error_mv=0.22884, output_mean=0.78735
tran ss_cold vdc=0.2: in_start=0.19932, in_s=1.25e-07, in_c=-2.4753e-13, out_s=1.3957e-05, out_c=-6.6299e-07, trend_s=-1.5915e-06, trend_c=2.4294e-10, out_first=0.79226, out_last=0.78312, gain_db=39.901, mean_power=2.6357e-05, power_uw=26.357, headroom_v=0.15738, input_error=-0.00022884, input_error_mv=0.22884, output_mean=0.78735
tran ff_hot vdc=-0.2: in_start=-0.19849, in_s=1.2501e-07, in_c=-9.6255e-13, out_s=1.41e-05, out_c=-4.5536e-07, trend_s=-1.5915e-06, trend_c=6.2559e-10, out_first=0.96864, out_last=0.95876, gain_db=39.903, mean_power=5.425e-05, power_uw=54.25, headroom_v=0.57321, input_error=-0.00026403, input_error_mv=0.26404, output_mean=0.96325
tran ff_hot vdc=0.2: in_start=0.18323, in_s=1.2501e-07, in_c=-9.6255e-13, out_s=1.41e-05, out_c=-4.5536e-07, trend_s=-1.5915e-06, trend_c=6.2559e-10, out_first=0.96864, out_last=0.95876, gain_db=39.903, mean_power=5.425e-05, power_uw=54.25, headroom_v=0.57321, input_error=-0.00026403, input_error_mv=0.26404, output_mean=0.96325
tran ss_hot_low vdc=-0.2: in_start=-0.1993, in_s=1.25e-07, in_c=-1.1513e-13, out_s=1.3882e-05, out_c=-4.9575e-07, trend_s=-1.5915e-06, trend_c=1.2534e-10, out_first=0.79248, out_last=0.78383, gain_db=39.904, mean_power=3.627e-05, power_uw=36.27, headroom_v=0.24994, input_error=-0.00022313, input_error_mv=0.22313, output_mean=0.78779
tran ss_hot_low vdc=0.2: in_start=0.19829, in_s=1.2501e-07, in_c=-1.4827e-12, out_s=1.3872e-05, out_c=-5.7397e-07, trend_s=-1.5914e-06, trend_c=7.9203e-10, out_first=0.79246, out_last=0.78382, gain_db=39.9, mean_power=3.627e-05, power_uw=36.27, headroom_v=0.24994, input_error=-0.0002232, input_error_mv=0.2232, output_mean=0.78779
tran ff_hot_low vdc=-0.2: in_start=-0.19849, in_s=1.25e-07, in_c=-2.0443e-13, out_s=1.3877e-05, out_c=-5.2123e-07, trend_s=-1.5915e-06, trend_c=2.074e-10, out_first=0.79235, out_last=0.78365, gain_db=39.895, mean_power=3.5898e-05, power_uw=35.898, headroom_v=0.41418, input_error=-0.00022264, input_error_mv=0.22264, output_mean=0.78764
tran ff_hot_low vdc=0.2: in_start=0.18324, in_s=1.25e-07, in_c=-2.0443e-13, out_s=1.3877e-05, out_c=-5.2123e-07, trend_s=-1.5915e-06, trend_c=2.074e-10, out_first=0.79235, out_last=0.78365, gain_db=39.895, mean_power=3.5898e-05, power_uw=35.898, headroom_v=0.41418, input_error=-0.00022264, input_error_mv=0.22264, output_mean=0.78764
tran sf vdc=-0.2: in_start=-0.19934, in_s=1.25e-07, in_c=-1.4909e-13, out_s=1.4048e-05, out_c=-5.0314e-07, trend_s=-1.5915e-06, trend_c=1.5799e-10, out_first=0.88044, out_last=0.87087, gain_db=39.906, mean_power=3.6886e-05, power_uw=36.886, headroom_v=0.22306, input_error=-0.00024786, input_error_mv=0.24787, output_mean=0.87525
tran sf vdc=0.2: in_start=0.1993, in_s=1.25e-07, in_c=-1.4909e-13, out_s=1.4048e-05, out_c=-5.0314e-07, trend_s=-1.5915e-06, trend_c=1.5799e-10, out_first=0.88044, out_last=0.87087, gain_db=39.906, mean_power=3.6886e-05, power_uw=36.886, headroom_v=0.22306, input_error=-0.00024786, input_error_mv=0.24787, output_mean=0.87525
tran fs vdc=-0.2: in_start=-0.19883, in_s=1.2501e-07, in_c=-1.972e-12, out_s=1.4045e-05, out_c=-6.2919e-07, trend_s=-1.5914e-06, trend_c=9.1077e-10, out_first=0.88024, out_last=0.87058, gain_db=39.896, mean_power=3.7181e-05, power_uw=37.181, headroom_v=0.49582, input_error=-0.00024754, input_error_mv=0.24754, output_mean=0.87502
tran fs vdc=0.2: in_start=0.18643, in_s=1.2501e-07, in_c=-1.972e-12, out_s=1.4045e-05, out_c=-6.2919e-07, trend_s=-1.5914e-06, trend_c=9.1077e-10, out_first=0.88024, out_last=0.87058, gain_db=39.896, mean_power=3.7181e-05, power_uw=37.181, headroom_v=0.49582, input_error=-0.00024754, input_error_mv=0.24754, output_mean=0.87502
tran ss_cold_rc_low vdc=-0.2: in_start=-0.19935, in_s=1.25e-07, in_c=-2.4752e-13, out_s=1.3809e-05, out_c=-4.1092e-07, trend_s=-1.5915e-06, trend_c=2.4294e-10, out_first=0.79288, out_last=0.78462, gain_db=39.899, mean_power=3.5737e-05, power_uw=35.737, headroom_v=0.13147, input_error=-0.00021971, input_error_mv=0.21971, output_mean=0.78839
tran ss_cold_rc_low vdc=0.2: in_start=0.19932, in_s=1.25e-07, in_c=-2.4752e-13, out_s=1.3809e-05, out_c=-4.1092e-07, trend_s=-1.5915e-06, trend_c=2.4294e-10, out_first=0.79288, out_last=0.78462, gain_db=39.899, mean_power=3.5737e-05, power_uw=35.737, headroom_v=0.13147, input_error=-0.00021971, input_error_mv=0.21971, output_mean=0.78839
tran ff_hot_rc_high vdc=-0.2: in_start=-0.19849, in_s=1.2501e-07, in_c=-9.6256e-13, out_s=1.4279e-05, out_c=-6.8496e-07, trend_s=-1.5915e-06, trend_c=6.2559e-10, out_first=0.96801, out_last=0.9571, gain_db=39.909, mean_power=4.0265e-05, power_uw=40.265, headroom_v=0.60394, input_error=-0.00027466, input_error_mv=0.27466, output_mean=0.96213
tran ff_hot_rc_high vdc=0.2: in_start=0.18323, in_s=1.2501e-07, in_c=-9.6256e-13, out_s=1.4279e-05, out_c=-6.8496e-07, trend_s=-1.5915e-06, trend_c=6.2559e-10, out_first=0.96801, out_last=0.9571, gain_db=39.909, mean_power=4.0265e-05, power_uw=40.265, headroom_v=0.60394, input_error=-0.00027466, input_error_mv=0.27466, output_mean=0.96213
tran tt: in_start=1.134e-05, in_s=1.2501e-07, in_c=-2.0365e-12, out_s=1.404e-05, out_c=-6.1862e-07, trend_s=-1.5914e-06, trend_c=9.245e-10, out_first=0.88029, out_last=0.87069, gain_db=39.9, mean_power=3.7039e-05, power_uw=37.039, headroom_v=0.35707, input_error=-0.00024769, input_error_mv=0.24769, output_mean=0.8751
tran ss_cold: in_start=1.0797e-05, in_s=1.25e-07, in_c=-2.4753e-13, out_s=1.3957e-05, out_c=-6.6299e-07, trend_s=-1.5915e-06, trend_c=2.4294e-10, out_first=0.79226, out_last=0.78312, gain_db=39.901, mean_power=2.6357e-05, power_uw=26.357, headroom_v=0.15738, input_error=-0.00022884, input_error_mv=0.22884, output_mean=0.78735
tran ff_hot: in_start=1.1667e-05, in_s=1.2501e-07, in_c=-9.6255e-13, out_s=1.41e-05, out_c=-4.5536e-07, trend_s=-1.5915e-06, trend_c=6.2559e-10, out_first=0.96864, out_last=0.95876, gain_db=39.903, mean_power=5.425e-05, power_uw=54.25, headroom_v=0.57321, input_error=-0.00026403, input_error_mv=0.26404, output_mean=0.96325
tran ss_hot_low: in_start=1.1155e-05, in_s=1.25e-07, in_c=-1.1513e-13, out_s=1.3882e-05, out_c=-4.9575e-07, trend_s=-1.5915e-06, trend_c=1.2534e-10, out_first=0.79248, out_last=0.78383, gain_db=39.904, mean_power=3.627e-05, power_uw=36.27, headroom_v=0.24994, input_error=-0.00022313, input_error_mv=0.22313, output_mean=0.78779
tran ff_hot_low: in_start=1.0122e-05, in_s=1.25e-07, in_c=-2.0443e-13, out_s=1.3877e-05, out_c=-5.2123e-07, trend_s=-1.5915e-06, trend_c=2.074e-10, out_first=0.79235, out_last=0.78365, gain_db=39.895, mean_power=3.5898e-05, power_uw=35.898, headroom_v=0.41418, input_error=-0.00022264, input_error_mv=0.22264, output_mean=0.78764
tran sf: in_start=1.2292e-05, in_s=1.25e-07, in_c=-1.4909e-13, out_s=1.4048e-05, out_c=-5.0314e-07, trend_s=-1.5915e-06, trend_c=1.5799e-10, out_first=0.88044, out_last=0.87087, gain_db=39.906, mean_power=3.6886e-05, power_uw=36.886, headroom_v=0.22306, input_error=-0.00024786, input_error_mv=0.24787, output_mean=0.87525
tran fs: in_start=1.0021e-05, in_s=1.2501e-07, in_c=-1.972e-12, out_s=1.4045e-05, out_c=-6.2919e-07, trend_s=-1.5914e-06, trend_c=9.1077e-10, out_first=0.88024, out_last=0.87058, gain_db=39.896, mean_power=3.7181e-05, power_uw=37.181, headroom_v=0.49582, input_error=-0.00024754, input_error_mv=0.24754, output_mean=0.87502
tran ss_cold_rc_low: in_start=1.0726e-05, in_s=1.25e-07, in_c=-2.4752e-13, out_s=1.3809e-05, out_c=-4.1092e-07, trend_s=-1.5915e-06, trend_c=2.4294e-10, out_first=0.79288, out_last=0.78462, gain_db=39.899, mean_power=3.5737e-05, power_uw=35.737, headroom_v=0.13147, input_error=-0.00021971, input_error_mv=0.21971, output_mean=0.78839
tran ff_hot_rc_high: in_start=1.1988e-05, in_s=1.2501e-07, in_c=-9.6256e-13, out_s=1.4279e-05, out_c=-6.8496e-07, trend_s=-1.5915e-06, trend_c=6.2559e-10, out_first=0.96801, out_last=0.9571, gain_db=39.909, mean_power=4.0265e-05, power_uw=40.265, headroom_v=0.60394, input_error=-0.00027466, input_error_mv=0.27466, output_mean=0.96213
row function_typical, met on the schematic: 39.9001 dB (at least 39.3, at most 40.7) at tt vdc=-0.2; 2 values from 39.9 to 39.9
row function, met on the schematic: 39.8949 dB (at least 39.3, at most 40.7) at ff_hot_low vdc=-0.2; 18 values from 39.895 to 39.909
row power, met on the schematic: 37.0393 uW (at most 60) at tt
row tail_headroom, missed on the schematic: 0.131469 V (at least 0.15) at ss_cold_rc_low; 9 values from 0.13147 to 0.60394, 1 outside
row settled_after_release, met on the schematic: 0.274656 mV (at most 1) at ff_hot_rc_high; 9 values from 0.21971 to 0.27466
Not a sign-off. Schematic of mudprobe_bias, mudprobe_clamp, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.tran/spec
```
