# Crossing corners

Written by make crossings, which copies what each command below printed.

## openloop

```
$ signoff sim sweeps/crossings.toml openloop
openloop tt: a0=82.907, gain_100k=24.183, unity=7.48e+05, unity_phase=-185.95, gain_at_120=19.476, a0_db=82.907, gbw_mhz=1.6187, phase_margin_unity_deg=-5.9539, min_gain_60deg_db=19.476, headroom_v=0.39799, supply_ua=18.518
openloop ss_cold: a0=82.453, gain_100k=21.906, unity=6.3472e+05, unity_phase=-180.33, gain_at_120=17.749, a0_db=82.453, gbw_mhz=1.2454, phase_margin_unity_deg=-0.3265, min_gain_60deg_db=17.749, headroom_v=0.19377, supply_ua=14.677
openloop ff_hot: a0=83.036, gain_100k=26.587, unity=8.8482e+05, unity_phase=-192.52, gain_at_120=21.423, a0_db=83.036, gbw_mhz=2.1347, phase_margin_unity_deg=-12.522, min_gain_60deg_db=21.423, headroom_v=0.62113, supply_ua=24.633
openloop ss_hot_low: a0=82.617, gain_100k=24.349, unity=7.4348e+05, unity_phase=-188.05, gain_at_120=20.035, a0_db=82.617, gbw_mhz=1.65, phase_margin_unity_deg=-8.0468, min_gain_60deg_db=20.035, headroom_v=0.29464, supply_ua=20.219
openloop ff_hot_low: a0=81.612, gain_100k=24.074, unity=7.3425e+05, unity_phase=-188.17, gain_at_120=19.796, a0_db=81.612, gbw_mhz=1.5985, phase_margin_unity_deg=-8.1732, min_gain_60deg_db=19.796, headroom_v=0.45898, supply_ua=19.982
openloop sf: a0=82.884, gain_100k=24.284, unity=7.5254e+05, unity_phase=-185.48, gain_at_120=19.512, a0_db=82.884, gbw_mhz=1.6375, phase_margin_unity_deg=-5.4806, min_gain_60deg_db=19.512, headroom_v=0.26354, supply_ua=18.462
openloop fs: a0=82.448, gain_100k=24.025, unity=7.4146e+05, unity_phase=-186.46, gain_at_120=19.397, a0_db=82.448, gbw_mhz=1.5895, phase_margin_unity_deg=-6.4632, min_gain_60deg_db=19.397, headroom_v=0.53731, supply_ua=18.572
openloop ss_cold_rc_low: a0=82.095, gain_100k=26.041, unity=8.6233e+05, unity_phase=-187.66, gain_at_120=20.504, a0_db=82.095, gbw_mhz=2.0048, phase_margin_unity_deg=-7.6572, min_gain_60deg_db=20.504, headroom_v=0.17133, supply_ua=19.931
openloop ff_hot_rc_high: a0=83.655, gain_100k=22.618, unity=6.6318e+05, unity_phase=-185.29, gain_at_120=18.719, a0_db=83.655, gbw_mhz=1.3518, phase_margin_unity_deg=-5.2855, min_gain_60deg_db=18.719, headroom_v=0.64729, supply_ua=18.237
row open_loop_gain, met on the schematic: 81.6121 dB (at least 80) at ff_hot_low; 9 values from 81.612 to 83.655
Not a sign-off. Schematic of mudprobe_bias, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.openloop/spec
```

## trim

```
$ signoff sim sweeps/crossings.toml trim
trim tt: f_low_hz=3.2174, f_low_untrimmed_hz=3.2174, code=4, f_low_code0_hz=1.4911, f_low_code1_hz=1.9543, f_low_code2_hz=2.3934, f_low_code3_hz=2.8279, f_low_code4_hz=3.2174, f_low_code5_hz=3.6275, f_low_code6_hz=4.0214, f_low_code7_hz=4.4128, leg_vds_v=0.52477
trim ss_cold: f_low_hz=3.1172, f_low_untrimmed_hz=2.7508, code=5, f_low_code0_hz=1.2552, f_low_code1_hz=1.6564, f_low_code2_hz=2.0379, f_low_code3_hz=2.4195, f_low_code4_hz=2.7508, f_low_code5_hz=3.1172, f_low_code6_hz=3.4655, f_low_code7_hz=3.8175, leg_vds_v=0.30797
trim ff_hot: f_low_hz=3.3345, f_low_untrimmed_hz=3.787, code=3, f_low_code0_hz=1.8018, f_low_code1_hz=2.3369, f_low_code2_hz=2.8427, f_low_code3_hz=3.3345, f_low_code4_hz=3.787, f_low_code5_hz=4.2474, f_low_code6_hz=4.6876, f_low_code7_hz=5.1208, leg_vds_v=0.76772
trim ss_hot_low: f_low_hz=3.2158, f_low_untrimmed_hz=3.2158, code=4, f_low_code0_hz=1.4908, f_low_code1_hz=1.9554, f_low_code2_hz=2.3946, f_low_code3_hz=2.8315, f_low_code4_hz=3.2158, f_low_code5_hz=3.629, f_low_code6_hz=4.0239, f_low_code7_hz=4.4188, leg_vds_v=0.43411
trim ff_hot_low: f_low_hz=3.179, f_low_untrimmed_hz=3.179, code=4, f_low_code0_hz=1.5006, f_low_code1_hz=1.9546, f_low_code2_hz=2.3827, f_low_code3_hz=2.8042, f_low_code4_hz=3.179, f_low_code5_hz=3.5755, f_low_code6_hz=3.9527, f_low_code7_hz=4.3278, leg_vds_v=0.59885
trim sf: f_low_hz=3.2518, f_low_untrimmed_hz=3.2518, code=4, f_low_code0_hz=1.4901, f_low_code1_hz=1.9619, f_low_code2_hz=2.4099, f_low_code3_hz=2.8568, f_low_code4_hz=3.2518, f_low_code5_hz=3.678, f_low_code6_hz=4.0855, f_low_code7_hz=4.494, leg_vds_v=0.38877
trim fs: f_low_hz=3.169, f_low_untrimmed_hz=3.169, code=4, f_low_code0_hz=1.4924, f_low_code1_hz=1.9439, f_low_code2_hz=2.3711, f_low_code3_hz=2.7891, f_low_code4_hz=3.169, f_low_code5_hz=3.5621, f_low_code6_hz=3.9375, f_low_code7_hz=4.3091, leg_vds_v=0.66575
trim ss_cold_rc_low: f_low_hz=3.1516, f_low_untrimmed_hz=3.5818, code=3, f_low_code0_hz=1.6523, f_low_code1_hz=2.1715, f_low_code2_hz=2.663, f_low_code3_hz=3.1516, f_low_code4_hz=3.5818, f_low_code5_hz=4.0467, f_low_code6_hz=4.4896, f_low_code7_hz=4.9336, leg_vds_v=0.29393
trim ff_hot_rc_high: f_low_hz=3.3482, f_low_untrimmed_hz=2.9767, code=5, f_low_code0_hz=1.399, f_low_code1_hz=1.8222, f_low_code2_hz=2.2245, f_low_code3_hz=2.6186, f_low_code4_hz=2.9767, f_low_code5_hz=3.3482, f_low_code6_hz=3.7043, f_low_code7_hz=4.0571, leg_vds_v=0.783
row f_low, met on the schematic: 3.11718 Hz (at least 1, at most 10) at ss_cold; 9 values from 3.1172 to 3.3482
row f_low_untrimmed, measured on the schematic: 3.21735 Hz (no limit) at tt; 9 values from 2.7508 to 3.787
row trim_legs, met on the schematic: 0.29393 V (at least 0.1) at ss_cold_rc_low; 9 values from 0.29393 to 0.783
Not a sign-off. Schematic of mudprobe_bias, mudprobe_clamp, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.trim/spec
```

## stability

```
$ signoff sim sweeps/crossings.toml stability
stability tt: loop_low=57.514, crossover=18799, crossover_phase=-85.414, phase_margin_deg=94.586
stability ss_cold: loop_low=56.875, crossover=14372, crossover_phase=-85.789, phase_margin_deg=94.211
stability ff_hot: loop_low=57.79, crossover=25078, crossover_phase=-84.866, phase_margin_deg=95.134
stability ss_hot_low: loop_low=56.881, crossover=19234, crossover_phase=-85.472, phase_margin_deg=94.528
stability ff_hot_low: loop_low=55.78, crossover=18613, crossover_phase=-85.499, phase_margin_deg=94.501
stability sf: loop_low=57.503, crossover=19018, crossover_phase=-85.435, phase_margin_deg=94.565
stability fs: loop_low=57.049, crossover=18477, crossover_phase=-85.369, phase_margin_deg=94.631
stability ss_cold_rc_low: loop_low=56.954, crossover=23733, crossover_phase=-84.226, phase_margin_deg=95.774
stability ff_hot_rc_high: loop_low=57.957, crossover=15482, crossover_phase=-86.369, phase_margin_deg=93.631
row stability, met on the schematic: 93.6307 deg (at least 60) at ff_hot_rc_high; 9 values from 93.631 to 95.774
Not a sign-off. Schematic of mudprobe_bias, mudprobe_clamp, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.stability/spec
```

## startup

```
$ signoff sim sweeps/crossings.toml startup
startup tt: ramp_time=1.659e-05, ramp_final=1.0332e-06, time_us=8.3873..16.59, zero_time=8.3873e-06, zero_final=1.0332e-06
startup ss_cold: ramp_time=2.2667e-05, ramp_final=8.2209e-07, time_us=14.143..22.667, zero_time=1.4143e-05, zero_final=8.2209e-07
startup ff_hot: ramp_time=1.3285e-05, ramp_final=1.3696e-06, time_us=0.54202..13.285, zero_time=5.4202e-07, zero_final=1.3696e-06
startup ss_hot_low: ramp_time=1.9654e-05, ramp_final=1.1289e-06, time_us=11.317..19.654, zero_time=1.1317e-05, zero_final=1.1289e-06
startup ff_hot_low: ramp_time=1.7549e-05, ramp_final=1.1142e-06, time_us=9.2735..17.549, zero_time=9.2735e-06, zero_final=1.1142e-06
startup sf: ramp_time=1.7373e-05, ramp_final=1.0316e-06, time_us=9.0451..17.373, zero_time=9.0451e-06, zero_final=1.0316e-06
startup fs: ramp_time=1.6115e-05, ramp_final=1.0347e-06, time_us=7.9374..16.115, zero_time=7.9374e-06, zero_final=1.0347e-06
startup ss_cold_rc_low: ramp_time=2.1644e-05, ramp_final=1.1167e-06, time_us=13.112..21.644, zero_time=1.3112e-05, zero_final=1.1167e-06
startup ff_hot_rc_high: ramp_time=1.3195e-05, ramp_final=1.0136e-06, time_us=0.52408..13.195, zero_time=5.2408e-07, zero_final=1.0136e-06
row startup, met on the schematic: 22.6667 us (at most 100) at ss_cold; 18 values from 0.52408 to 22.667
Not a sign-off. Schematic of mudprobe_bias, mudprobe_clamp, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.startup/spec
```

## ac

```
$ signoff sim sweeps/crossings.toml ac
ac tt: gain_db=39.904, f_high_hz=17971
ac ss_cold: gain_db=39.893, f_high_hz=13761
ac ff_hot: gain_db=39.907, f_high_hz=23961
ac ss_hot_low: gain_db=39.902, f_high_hz=18517
ac ff_hot_low: gain_db=39.893, f_high_hz=17844
ac sf: gain_db=39.904, f_high_hz=18188
ac fs: gain_db=39.899, f_high_hz=17640
ac ss_cold_rc_low: gain_db=39.899, f_high_hz=22343
ac ff_hot_rc_high: gain_db=39.905, f_high_hz=14997
row gain_1k, met on the schematic: 39.89315 dB (at least 39.3, at most 40.7) at ss_cold; 9 values from 39.893 to 39.907
row f_high, met on the schematic: 13761.49 Hz (at least 7500) at ss_cold; 9 values from 13761 to 23961
Not a sign-off. Schematic of mudprobe_bias, mudprobe_clamp, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.ac/spec
```

## noise

```
$ signoff sim sweeps/crossings.toml noise
noise tt: check=98.742, in_uvrms=3.4298
noise ss_cold: check=98.508, in_uvrms=3.553
noise ff_hot: check=98.845, in_uvrms=3.3451
noise ss_hot_low: check=98.729, in_uvrms=3.5296
noise ff_hot_low: check=98.621, in_uvrms=3.6444
noise sf: check=98.748, in_uvrms=3.3768
noise fs: check=98.685, in_uvrms=3.5004
noise ss_cold_rc_low: check=98.75, in_uvrms=3.099
noise ff_hot_rc_high: check=98.685, in_uvrms=3.8062
row noise, met on the schematic: 3.80616 uVrms (at most 6) at ff_hot_rc_high; 9 values from 3.099 to 3.8062
Not a sign-off. Schematic of mudprobe_bias, mudprobe_clamp, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.noise/spec
```

## psrr

```
$ signoff sim sweeps/crossings.toml psrr
psrr tt: gain_signal=98.896, gain_vdd=0.0068887, gain_vss=0.046407, gain_tracking=48.947, vdd_db=83.141, vss_db=66.572, vdd_tracking_db=6.1091
psrr ss_cold: gain_signal=98.778, gain_vdd=0.0075224, gain_vss=0.061265, gain_tracking=48.888, vdd_db=82.366, vss_db=64.149, vdd_tracking_db=6.1091
psrr ff_hot: gain_signal=98.937, gain_vdd=0.0063987, gain_vss=0.034143, gain_tracking=48.967, vdd_db=83.785, vss_db=69.241, vdd_tracking_db=6.1091
psrr ss_hot_low: gain_signal=98.88, gain_vdd=0.0071045, gain_vss=0.044647, gain_tracking=48.939, vdd_db=82.871, vss_db=66.906, vdd_tracking_db=6.1091
psrr ff_hot_low: gain_signal=98.779, gain_vdd=0.0075217, gain_vss=0.046481, gain_tracking=48.889, vdd_db=82.367, vss_db=66.548, vdd_tracking_db=6.1092
psrr sf: gain_signal=98.901, gain_vdd=0.0065628, gain_vss=0.045835, gain_tracking=48.949, vdd_db=83.562, vss_db=66.68, vdd_tracking_db=6.1091
psrr fs: gain_signal=98.848, gain_vdd=0.0071585, gain_vss=0.047275, gain_tracking=48.923, vdd_db=82.803, vss_db=66.407, vdd_tracking_db=6.1091
psrr ss_cold_rc_low: gain_signal=98.847, gain_vdd=0.0066875, gain_vss=0.03552, gain_tracking=48.922, vdd_db=83.394, vss_db=68.89, vdd_tracking_db=6.1092
psrr ff_hot_rc_high: gain_signal=98.912, gain_vdd=0.0067823, gain_vss=0.057513, gain_tracking=48.955, vdd_db=83.277, vss_db=64.71, vdd_tracking_db=6.109
row psrr_vdd, met on the schematic: 82.366 dB (at least 50) at ss_cold; 9 values from 82.366 to 83.785
row psrr_vss, met on the schematic: 64.1489 dB (at least 50) at ss_cold; 9 values from 64.149 to 69.241
Not a sign-off. Schematic of mudprobe_bias, mudprobe_clamp, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.psrr/spec
```

## tran

```
$ signoff sim sweeps/crossings.toml tran
tran tt vdc=-0.2: in_start=-0.19932, in_s=1.2501e-07, in_c=-1.2143e-12, out_s=1.4032e-05, out_c=-8.0576e-07, trend_s=-1.5915e-06, trend_c=7.1281e-10, out_first=0.88031, out_last=0.87071, gain_db=39.903, mean_power=3.7284e-05, power_uw=37.284, headroom_v=0.39881, input_error=-0.00024746, input_error_mv=0.24746, output_mean=0.87512
tran tt vdc=0.2: in_start=0.19791, in_s=1.2501e-07, in_c=-2.0365e-12, out_s=1.4025e-05, out_c=-8.4174e-07, trend_s=-1.5914e-06, trend_c=9.245e-10, out_first=0.8803, out_last=0.87071, gain_db=39.9, mean_power=3.7284e-05, power_uw=37.284, headroom_v=0.39881, input_error=-0.0002475, input_error_mv=0.24749, output_mean=0.87511
tran ss_cold vdc=-0.2: in_start=-0.19934, in_s=1.25e-07, in_c=-2.4753e-13, out_s=1.3927e-05, out_c=-9.5749e-07, trend_s=-1.5915e-06, trend_c=2.4294e-10, out_first=0.79225, out_last=0.78312, gain_db=39.894, mean_power=2.6556e-05, power_uw=26.556, headroom_v=0.19451, input_error=-0.00022869, input_error_mv=0.22869, output_mean=0.78733
tran ss_cold vdc=0.2: in_start=0.19932, in_s=1.25e-07, in_c=-2.4753e-13, out_s=1.3927e-05, out_c=-9.5749e-07, trend_s=-1.5915e-06, trend_c=2.4294e-10, out_first=0.79225, out_last=0.78312, gain_db=39.894, mean_power=2.6556e-05, power_uw=26.556, headroom_v=0.19451, input_error=-0.00022869, input_error_mv=0.22869, output_mean=0.78733
tran ff_hot vdc=-0.2: in_start=-0.19847, in_s=1.2501e-07, in_c=-9.6255e-13, out_s=1.4094e-05, out_c=-6.1983e-07, trend_s=-1.5915e-06, trend_c=6.2559e-10, out_first=0.96863, out_last=0.95877, gain_db=39.906, mean_power=5.4599e-05, power_uw=54.599, headroom_v=0.62203, input_error=-0.0002638, input_error_mv=0.2638, output_mean=0.96325
tran ff_hot vdc=0.2: in_start=0.18324, in_s=1.2501e-07, in_c=-9.6255e-13, out_s=1.4094e-05, out_c=-6.1983e-07, trend_s=-1.5915e-06, trend_c=6.2559e-10, out_first=0.96863, out_last=0.95877, gain_db=39.906, mean_power=5.4599e-05, power_uw=54.599, headroom_v=0.62203, input_error=-0.0002638, input_error_mv=0.2638, output_mean=0.96325
tran ss_hot_low vdc=-0.2: in_start=-0.19929, in_s=1.25e-07, in_c=-1.1513e-13, out_s=1.3868e-05, out_c=-7.1249e-07, trend_s=-1.5915e-06, trend_c=1.2534e-10, out_first=0.79246, out_last=0.78382, gain_db=39.902, mean_power=3.6534e-05, power_uw=36.534, headroom_v=0.29537, input_error=-0.00022295, input_error_mv=0.22295, output_mean=0.78778
tran ss_hot_low vdc=0.2: in_start=0.1983, in_s=1.25e-07, in_c=-1.1513e-13, out_s=1.3868e-05, out_c=-7.1249e-07, trend_s=-1.5915e-06, trend_c=1.2534e-10, out_first=0.79246, out_last=0.78382, gain_db=39.902, mean_power=3.6534e-05, power_uw=36.534, headroom_v=0.29537, input_error=-0.00022295, input_error_mv=0.22295, output_mean=0.78778
tran ff_hot_low vdc=-0.2: in_start=-0.19847, in_s=1.25e-07, in_c=-2.0443e-13, out_s=1.3861e-05, out_c=-7.4151e-07, trend_s=-1.5915e-06, trend_c=2.074e-10, out_first=0.79234, out_last=0.78366, gain_db=39.893, mean_power=3.6137e-05, power_uw=36.137, headroom_v=0.45971, input_error=-0.00022247, input_error_mv=0.22247, output_mean=0.78764
tran ff_hot_low vdc=0.2: in_start=0.18323, in_s=1.25e-07, in_c=-2.0443e-13, out_s=1.3861e-05, out_c=-7.4151e-07, trend_s=-1.5915e-06, trend_c=2.074e-10, out_first=0.79234, out_last=0.78366, gain_db=39.893, mean_power=3.6137e-05, power_uw=36.137, headroom_v=0.45971, input_error=-0.00022247, input_error_mv=0.22247, output_mean=0.78764
tran sf vdc=-0.2: in_start=-0.19934, in_s=1.25e-07, in_c=-1.4909e-13, out_s=1.4033e-05, out_c=-7.2579e-07, trend_s=-1.5915e-06, trend_c=1.5799e-10, out_first=0.88043, out_last=0.87088, gain_db=39.905, mean_power=3.7153e-05, power_uw=37.153, headroom_v=0.26436, input_error=-0.00024766, input_error_mv=0.24766, output_mean=0.87526
tran sf vdc=0.2: in_start=0.1993, in_s=1.25e-07, in_c=-1.4909e-13, out_s=1.4033e-05, out_c=-7.2579e-07, trend_s=-1.5915e-06, trend_c=1.5799e-10, out_first=0.88043, out_last=0.87088, gain_db=39.905, mean_power=3.7153e-05, power_uw=37.153, headroom_v=0.26436, input_error=-0.00024766, input_error_mv=0.24766, output_mean=0.87526
tran fs vdc=-0.2: in_start=-0.19881, in_s=1.2501e-07, in_c=-1.972e-12, out_s=1.403e-05, out_c=-8.5287e-07, trend_s=-1.5914e-06, trend_c=9.1077e-10, out_first=0.88024, out_last=0.87059, gain_db=39.896, mean_power=3.7412e-05, power_uw=37.412, headroom_v=0.53813, input_error=-0.00024736, input_error_mv=0.24736, output_mean=0.87502
tran fs vdc=0.2: in_start=0.18644, in_s=1.2501e-07, in_c=-1.972e-12, out_s=1.403e-05, out_c=-8.5287e-07, trend_s=-1.5914e-06, trend_c=9.1077e-10, out_first=0.88024, out_last=0.87059, gain_db=39.896, mean_power=3.7412e-05, power_uw=37.412, headroom_v=0.53813, input_error=-0.00024736, input_error_mv=0.24736, output_mean=0.87502
tran ss_cold_rc_low vdc=-0.2: in_start=-0.19934, in_s=1.25e-07, in_c=-2.4752e-13, out_s=1.3801e-05, out_c=-5.94e-07, trend_s=-1.5915e-06, trend_c=2.4294e-10, out_first=0.79284, out_last=0.78459, gain_db=39.9, mean_power=3.6024e-05, power_uw=36.024, headroom_v=0.17206, input_error=-0.00021952, input_error_mv=0.21952, output_mean=0.78835
tran ss_cold_rc_low vdc=0.2: in_start=0.19932, in_s=1.25e-07, in_c=-2.4752e-13, out_s=1.3801e-05, out_c=-5.94e-07, trend_s=-1.5915e-06, trend_c=2.4294e-10, out_first=0.79284, out_last=0.78459, gain_db=39.9, mean_power=3.6024e-05, power_uw=36.024, headroom_v=0.17206, input_error=-0.00021952, input_error_mv=0.21952, output_mean=0.78835
tran ff_hot_rc_high vdc=-0.2: in_start=-0.19847, in_s=1.2501e-07, in_c=-9.6256e-13, out_s=1.4255e-05, out_c=-9.464e-07, trend_s=-1.5915e-06, trend_c=6.2559e-10, out_first=0.96801, out_last=0.95711, gain_db=39.905, mean_power=4.0519e-05, power_uw=40.519, headroom_v=0.64819, input_error=-0.00027445, input_error_mv=0.27445, output_mean=0.96213
tran ff_hot_rc_high vdc=0.2: in_start=0.18324, in_s=1.2501e-07, in_c=-9.6256e-13, out_s=1.4255e-05, out_c=-9.464e-07, trend_s=-1.5915e-06, trend_c=6.2559e-10, out_first=0.96801, out_last=0.95711, gain_db=39.905, mean_power=4.0519e-05, power_uw=40.519, headroom_v=0.64819, input_error=-0.00027445, input_error_mv=0.27445, output_mean=0.96213
tran tt: in_start=1.527e-05, in_s=1.2501e-07, in_c=-2.0365e-12, out_s=1.4025e-05, out_c=-8.4174e-07, trend_s=-1.5914e-06, trend_c=9.245e-10, out_first=0.8803, out_last=0.87071, gain_db=39.9, mean_power=3.7284e-05, power_uw=37.284, headroom_v=0.39881, input_error=-0.0002475, input_error_mv=0.24749, output_mean=0.87511
tran ss_cold: in_start=1.444e-05, in_s=1.25e-07, in_c=-1.7432e-13, out_s=1.3928e-05, out_c=-9.5205e-07, trend_s=-1.5915e-06, trend_c=1.8107e-10, out_first=0.79225, out_last=0.78312, gain_db=39.894, mean_power=2.6556e-05, power_uw=26.556, headroom_v=0.19451, input_error=-0.00022868, input_error_mv=0.22868, output_mean=0.78733
tran ff_hot: in_start=1.6254e-05, in_s=1.2501e-07, in_c=-9.6255e-13, out_s=1.4094e-05, out_c=-6.1983e-07, trend_s=-1.5915e-06, trend_c=6.2559e-10, out_first=0.96863, out_last=0.95877, gain_db=39.906, mean_power=5.4599e-05, power_uw=54.599, headroom_v=0.62203, input_error=-0.0002638, input_error_mv=0.2638, output_mean=0.96325
tran ss_hot_low: in_start=1.4945e-05, in_s=1.25e-07, in_c=-1.1513e-13, out_s=1.3868e-05, out_c=-7.1249e-07, trend_s=-1.5915e-06, trend_c=1.2534e-10, out_first=0.79246, out_last=0.78382, gain_db=39.902, mean_power=3.6534e-05, power_uw=36.534, headroom_v=0.29537, input_error=-0.00022295, input_error_mv=0.22295, output_mean=0.78778
tran ff_hot_low: in_start=1.4043e-05, in_s=1.25e-07, in_c=-2.0443e-13, out_s=1.3861e-05, out_c=-7.4151e-07, trend_s=-1.5915e-06, trend_c=2.074e-10, out_first=0.79234, out_last=0.78366, gain_db=39.893, mean_power=3.6137e-05, power_uw=36.137, headroom_v=0.45971, input_error=-0.00022247, input_error_mv=0.22247, output_mean=0.78764
tran sf: in_start=1.6549e-05, in_s=1.25e-07, in_c=-1.4909e-13, out_s=1.4033e-05, out_c=-7.2579e-07, trend_s=-1.5915e-06, trend_c=1.5799e-10, out_first=0.88043, out_last=0.87088, gain_db=39.905, mean_power=3.7153e-05, power_uw=37.153, headroom_v=0.26436, input_error=-0.00024766, input_error_mv=0.24766, output_mean=0.87526
tran fs: in_start=1.383e-05, in_s=1.2501e-07, in_c=-1.972e-12, out_s=1.403e-05, out_c=-8.5287e-07, trend_s=-1.5914e-06, trend_c=9.1077e-10, out_first=0.88024, out_last=0.87059, gain_db=39.896, mean_power=3.7412e-05, power_uw=37.412, headroom_v=0.53813, input_error=-0.00024736, input_error_mv=0.24736, output_mean=0.87502
tran ss_cold_rc_low: in_start=1.4349e-05, in_s=1.25e-07, in_c=-2.4752e-13, out_s=1.3801e-05, out_c=-5.94e-07, trend_s=-1.5915e-06, trend_c=2.4294e-10, out_first=0.79284, out_last=0.78459, gain_db=39.9, mean_power=3.6024e-05, power_uw=36.024, headroom_v=0.17206, input_error=-0.00021952, input_error_mv=0.21952, output_mean=0.78835
tran ff_hot_rc_high: in_start=1.6695e-05, in_s=1.2501e-07, in_c=-9.6256e-13, out_s=1.4255e-05, out_c=-9.464e-07, trend_s=-1.5915e-06, trend_c=6.2559e-10, out_first=0.96801, out_last=0.95711, gain_db=39.905, mean_power=4.0519e-05, power_uw=40.519, headroom_v=0.64819, input_error=-0.00027445, input_error_mv=0.27445, output_mean=0.96213
row function_typical, met on the schematic: 39.8998 dB (at least 39.3, at most 40.7) at tt vdc=0.2; 2 values from 39.9 to 39.903
row function, met on the schematic: 39.8934 dB (at least 39.3, at most 40.7) at ff_hot_low vdc=-0.2; 18 values from 39.893 to 39.906
row power, met on the schematic: 37.2844 uW (at most 60) at tt
row tail_headroom, met on the schematic: 0.1720568 V (at least 0.15) at ss_cold_rc_low; 9 values from 0.17206 to 0.64819
row settled_after_release, met on the schematic: 0.274453 mV (at most 1) at ff_hot_rc_high; 9 values from 0.21952 to 0.27445
Not a sign-off. Schematic of mudprobe_bias, mudprobe_clamp, mudprobe_opamp, mudprobe_divider; runs in build/signoff/crossings.sim.tran/spec
```
