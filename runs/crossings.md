# Crossing corners

Written by make crossings, which copies what each command below printed.

## openloop

```
$ signoff sim sweeps/crossings.toml openloop
openloop tt: a0=82.907, gain_100k=23.663, unity=7.022e+05, unity_phase=-181.63, gain_at_120=19.518, a0_db=82.907, gbw_mhz=1.5246, phase_margin_unity_deg=-1.6309, min_gain_60deg_db=19.518, headroom_v=0.39752, supply_ua=18.518
openloop ss_cold: a0=82.454, gain_100k=21.412, unity=5.9651e+05, unity_phase=-176.45, gain_at_120=17.793, a0_db=82.454, gbw_mhz=1.1765, phase_margin_unity_deg=3.549, min_gain_60deg_db=17.793, headroom_v=0.193, supply_ua=14.677
openloop ff_hot: a0=83.035, gain_100k=26.037, unity=8.2963e+05, unity_phase=-187.71, gain_at_120=21.467, a0_db=83.035, gbw_mhz=2.0037, phase_margin_unity_deg=-7.7059, min_gain_60deg_db=21.468, headroom_v=0.62099, supply_ua=24.633
openloop ss_hot_low: a0=82.62, gain_100k=23.823, unity=6.9832e+05, unity_phase=-183.66, gain_at_120=20.082, a0_db=82.621, gbw_mhz=1.553, phase_margin_unity_deg=-3.6555, min_gain_60deg_db=20.082, headroom_v=0.29385, supply_ua=20.219
openloop ff_hot_low: a0=81.613, gain_100k=23.551, unity=6.8926e+05, unity_phase=-183.75, gain_at_120=19.851, a0_db=81.613, gbw_mhz=1.505, phase_margin_unity_deg=-3.7471, min_gain_60deg_db=19.851, headroom_v=0.45883, supply_ua=19.982
openloop sf: a0=82.883, gain_100k=23.764, unity=7.0655e+05, unity_phase=-181.18, gain_at_120=19.548, a0_db=82.883, gbw_mhz=1.5423, phase_margin_unity_deg=-1.1843, min_gain_60deg_db=19.548, headroom_v=0.26273, supply_ua=18.462
openloop fs: a0=82.448, gain_100k=23.504, unity=6.9578e+05, unity_phase=-182.11, gain_at_120=19.444, a0_db=82.448, gbw_mhz=1.4969, phase_margin_unity_deg=-2.1093, min_gain_60deg_db=19.444, headroom_v=0.53719, supply_ua=18.572
openloop ss_cold_rc_low: a0=82.096, gain_100k=25.488, unity=8.0854e+05, unity_phase=-183.08, gain_at_120=20.509, a0_db=82.096, gbw_mhz=1.8811, phase_margin_unity_deg=-3.083, min_gain_60deg_db=20.509, headroom_v=0.17055, supply_ua=19.931
openloop ff_hot_rc_high: a0=83.653, gain_100k=22.127, unity=6.2322e+05, unity_phase=-181.17, gain_at_120=18.797, a0_db=83.653, gbw_mhz=1.2775, phase_margin_unity_deg=-1.1719, min_gain_60deg_db=18.797, headroom_v=0.64714, supply_ua=18.237
row open_loop_gain, met on the schematic: 81.6133 dB (at least 80) at ff_hot_low; 9 values from 81.613 to 83.653
Not a sign-off. Schematic of mudprobe_bias, mudprobe_divider; runs in build/signoff/crossings.sim.openloop/spec
```

## trim

```
$ signoff sim sweeps/crossings.toml trim
trim tt: f_low_hz=3.2159, f_low_untrimmed_hz=3.2159, code=4, f_low_code0_hz=1.4904, f_low_code1_hz=1.9533, f_low_code2_hz=2.3923, f_low_code3_hz=2.8266, f_low_code4_hz=3.2159, f_low_code5_hz=3.6259, f_low_code6_hz=4.0194, f_low_code7_hz=4.4108, leg_vds_v=0.52477
trim ss_cold: f_low_hz=3.1152, f_low_untrimmed_hz=2.7491, code=5, f_low_code0_hz=1.2544, f_low_code1_hz=1.6554, f_low_code2_hz=2.0366, f_low_code3_hz=2.418, f_low_code4_hz=2.7491, f_low_code5_hz=3.1152, f_low_code6_hz=3.4635, f_low_code7_hz=3.8152, leg_vds_v=0.30797
trim ff_hot: f_low_hz=3.3333, f_low_untrimmed_hz=3.7856, code=3, f_low_code0_hz=1.801, f_low_code1_hz=2.3359, f_low_code2_hz=2.8417, f_low_code3_hz=3.3333, f_low_code4_hz=3.7856, f_low_code5_hz=4.2456, f_low_code6_hz=4.6855, f_low_code7_hz=5.1188, leg_vds_v=0.76772
trim ss_hot_low: f_low_hz=3.2143, f_low_untrimmed_hz=3.2143, code=4, f_low_code0_hz=1.49, f_low_code1_hz=1.9544, f_low_code2_hz=2.3933, f_low_code3_hz=2.8301, f_low_code4_hz=3.2143, f_low_code5_hz=3.6272, f_low_code6_hz=4.0219, f_low_code7_hz=4.4164, leg_vds_v=0.43411
trim ff_hot_low: f_low_hz=3.1774, f_low_untrimmed_hz=3.1774, code=4, f_low_code0_hz=1.4998, f_low_code1_hz=1.9537, f_low_code2_hz=2.3815, f_low_code3_hz=2.8027, f_low_code4_hz=3.1774, f_low_code5_hz=3.5736, f_low_code6_hz=3.9505, f_low_code7_hz=4.3256, leg_vds_v=0.59885
trim sf: f_low_hz=3.2504, f_low_untrimmed_hz=3.2504, code=4, f_low_code0_hz=1.4894, f_low_code1_hz=1.961, f_low_code2_hz=2.4088, f_low_code3_hz=2.8555, f_low_code4_hz=3.2504, f_low_code5_hz=3.6763, f_low_code6_hz=4.0836, f_low_code7_hz=4.4921, leg_vds_v=0.38877
trim fs: f_low_hz=3.1675, f_low_untrimmed_hz=3.1675, code=4, f_low_code0_hz=1.4917, f_low_code1_hz=1.9428, f_low_code2_hz=2.3699, f_low_code3_hz=2.7877, f_low_code4_hz=3.1675, f_low_code5_hz=3.5603, f_low_code6_hz=3.9357, f_low_code7_hz=4.3067, leg_vds_v=0.66575
trim ss_cold_rc_low: f_low_hz=3.1504, f_low_untrimmed_hz=3.5806, code=3, f_low_code0_hz=1.6516, f_low_code1_hz=2.1707, f_low_code2_hz=2.662, f_low_code3_hz=3.1504, f_low_code4_hz=3.5806, f_low_code5_hz=4.0452, f_low_code6_hz=4.4878, f_low_code7_hz=4.9318, leg_vds_v=0.29393
trim ff_hot_rc_high: f_low_hz=3.3461, f_low_untrimmed_hz=2.975, code=5, f_low_code0_hz=1.3982, f_low_code1_hz=1.8211, f_low_code2_hz=2.2232, f_low_code3_hz=2.6172, f_low_code4_hz=2.975, f_low_code5_hz=3.3461, f_low_code6_hz=3.7022, f_low_code7_hz=4.0548, leg_vds_v=0.783
row f_low, met on the schematic: 3.11524 Hz (at least 1, at most 10) at ss_cold; 9 values from 3.1152 to 3.3461
row f_low_untrimmed, measured on the schematic: 3.21592 Hz (no limit) at tt; 9 values from 2.7491 to 3.7856
row trim_legs, met on the schematic: 0.29393 V (at least 0.1) at ss_cold_rc_low; 9 values from 0.29393 to 0.783
Not a sign-off. Schematic of mudprobe_bias, mudprobe_divider; runs in build/signoff/crossings.sim.trim/spec
```

## stability

```
$ signoff sim sweeps/crossings.toml stability
stability tt: loop_low=57.502, crossover=17898, crossover_phase=-85.851, phase_margin_deg=94.149
stability ss_cold: loop_low=56.861, crossover=13746, crossover_phase=-86.125, phase_margin_deg=93.875
stability ff_hot: loop_low=57.779, crossover=23743, crossover_phase=-85.454, phase_margin_deg=94.546
stability ss_hot_low: loop_low=56.872, crossover=18309, crossover_phase=-85.924, phase_margin_deg=94.076
stability ff_hot_low: loop_low=55.771, crossover=17719, crossover_phase=-85.94, phase_margin_deg=94.061
stability sf: loop_low=57.49, crossover=18105, crossover_phase=-85.874, phase_margin_deg=94.126
stability fs: loop_low=57.037, crossover=17586, crossover_phase=-85.803, phase_margin_deg=94.197
stability ss_cold_rc_low: loop_low=56.946, crossover=22461, crossover_phase=-84.812, phase_margin_deg=95.188
stability ff_hot_rc_high: loop_low=57.941, crossover=14810, crossover_phase=-86.707, phase_margin_deg=93.293
row stability, met on the schematic: 93.2928 deg (at least 60) at ff_hot_rc_high; 9 values from 93.293 to 95.188
Not a sign-off. Schematic of mudprobe_bias, mudprobe_divider; runs in build/signoff/crossings.sim.stability/spec
```

## startup

```
$ signoff sim sweeps/crossings.toml startup
startup tt: ramp_time=1.6726e-05, ramp_final=1.0332e-06, time_us=8.4892..16.726, zero_time=8.4892e-06, zero_final=1.0332e-06
startup ss_cold: ramp_time=2.2867e-05, ramp_final=8.2209e-07, time_us=14.342..22.867, zero_time=1.4342e-05, zero_final=8.2209e-07
startup ff_hot: ramp_time=1.3389e-05, ramp_final=1.3696e-06, time_us=5.5145..13.389, zero_time=5.5145e-06, zero_final=1.3696e-06
startup ss_hot_low: ramp_time=1.984e-05, ramp_final=1.1289e-06, time_us=11.504..19.84, zero_time=1.1504e-05, zero_final=1.1289e-06
startup ff_hot_low: ramp_time=1.7711e-05, ramp_final=1.1142e-06, time_us=9.432..17.711, zero_time=9.432e-06, zero_final=1.1142e-06
startup sf: ramp_time=1.7517e-05, ramp_final=1.0316e-06, time_us=9.2307..17.517, zero_time=9.2307e-06, zero_final=1.0316e-06
startup fs: ramp_time=1.6249e-05, ramp_final=1.0347e-06, time_us=8.049..16.249, zero_time=8.049e-06, zero_final=1.0347e-06
startup ss_cold_rc_low: ramp_time=2.1829e-05, ramp_final=1.1167e-06, time_us=13.298..21.829, zero_time=1.3298e-05, zero_final=1.1167e-06
startup ff_hot_rc_high: ramp_time=1.3295e-05, ramp_final=1.0136e-06, time_us=0.5243..13.295, zero_time=5.243e-07, zero_final=1.0136e-06
row startup, met on the schematic: 22.8672 us (at most 100) at ss_cold; 18 values from 0.5243 to 22.867
Not a sign-off. Schematic of mudprobe_bias, mudprobe_divider; runs in build/signoff/crossings.sim.startup/spec
```

## ac

```
$ signoff sim sweeps/crossings.toml ac
ac tt: gain_db=39.901, f_high_hz=17335
ac ss_cold: gain_db=39.89, f_high_hz=13220
ac ff_hot: gain_db=39.904, f_high_hz=22830
ac ss_hot_low: gain_db=39.899, f_high_hz=17720
ac ff_hot_low: gain_db=39.89, f_high_hz=17080
ac sf: gain_db=39.901, f_high_hz=17404
ac fs: gain_db=39.896, f_high_hz=16879
ac ss_cold_rc_low: gain_db=39.897, f_high_hz=21284
ac ff_hot_rc_high: gain_db=39.902, f_high_hz=14411
row gain_1k, met on the schematic: 39.8899 dB (at least 39.3, at most 40.7) at ss_cold; 9 values from 39.89 to 39.904
row f_high, met on the schematic: 13220.17 Hz (at least 7500) at ss_cold; 9 values from 13220 to 22830
Not a sign-off. Schematic of mudprobe_bias, mudprobe_divider; runs in build/signoff/crossings.sim.ac/spec
```

## noise

```
$ signoff sim sweeps/crossings.toml noise
noise tt: check=98.699, in_uvrms=3.4143
noise ss_cold: check=98.446, in_uvrms=3.5555
noise ff_hot: check=98.808, in_uvrms=3.3458
noise ss_hot_low: check=98.682, in_uvrms=3.532
noise ff_hot_low: check=98.566, in_uvrms=3.6456
noise sf: check=98.703, in_uvrms=3.3783
noise fs: check=98.637, in_uvrms=3.5023
noise ss_cold_rc_low: check=98.712, in_uvrms=3.101
noise ff_hot_rc_high: check=98.628, in_uvrms=3.8073
row noise, met on the schematic: 3.80733 uVrms (at most 6) at ff_hot_rc_high; 9 values from 3.101 to 3.8073
Not a sign-off. Schematic of mudprobe_bias, mudprobe_divider; runs in build/signoff/crossings.sim.noise/spec
```

## psrr

```
$ signoff sim sweeps/crossings.toml psrr
psrr tt: gain_signal=98.868, gain_vdd=0.0070365, gain_vss=0.048803, gain_tracking=48.936, vdd_db=82.954, vss_db=66.132, vdd_tracking_db=6.1086
psrr ss_cold: gain_signal=98.74, gain_vdd=0.0077292, gain_vss=0.064297, gain_tracking=48.873, vdd_db=82.127, vss_db=63.726, vdd_tracking_db=6.1086
psrr ff_hot: gain_signal=98.902, gain_vdd=0.0065857, gain_vss=0.036712, gain_tracking=48.953, vdd_db=83.532, vss_db=68.608, vdd_tracking_db=6.1086
psrr ss_hot_low: gain_signal=98.845, gain_vdd=0.0073134, gain_vss=0.047358, gain_tracking=48.924, vdd_db=82.617, vss_db=66.391, vdd_tracking_db=6.1086
psrr ff_hot_low: gain_signal=98.74, gain_vdd=0.0077257, gain_vss=0.049325, gain_tracking=48.872, vdd_db=82.131, vss_db=66.029, vdd_tracking_db=6.1087
psrr sf: gain_signal=98.87, gain_vdd=0.0067565, gain_vss=0.048575, gain_tracking=48.937, vdd_db=83.307, vss_db=66.173, vdd_tracking_db=6.1086
psrr fs: gain_signal=98.815, gain_vdd=0.0073549, gain_vss=0.050094, gain_tracking=48.909, vdd_db=82.565, vss_db=65.901, vdd_tracking_db=6.1086
psrr ss_cold_rc_low: gain_signal=98.821, gain_vdd=0.0069183, gain_vss=0.038089, gain_tracking=48.912, vdd_db=83.097, vss_db=68.281, vdd_tracking_db=6.1087
psrr ff_hot_rc_high: gain_signal=98.875, gain_vdd=0.0069556, gain_vss=0.060405, gain_tracking=48.94, vdd_db=83.055, vss_db=64.28, vdd_tracking_db=6.1085
row psrr_vdd, met on the schematic: 82.1272 dB (at least 50) at ss_cold; 9 values from 82.127 to 83.532
row psrr_vss, met on the schematic: 63.7262 dB (at least 50) at ss_cold; 9 values from 63.726 to 68.608
Not a sign-off. Schematic of mudprobe_bias, mudprobe_divider; runs in build/signoff/crossings.sim.psrr/spec
```

## tran

```
$ signoff sim sweeps/crossings.toml tran
tran tt vdc=-0.2: in_start=-0.19925, in_s=1.2501e-07, in_c=-2.037e-12, out_s=1.4019e-05, out_c=-8.7651e-07, trend_s=-1.5914e-06, trend_c=9.2461e-10, out_first=0.88032, out_last=0.87073, gain_db=39.897, mean_power=3.7284e-05, power_uw=37.284, headroom_v=0.39834, input_error=-0.00024731, input_error_mv=0.24731, output_mean=0.87513
tran tt vdc=0.2: in_start=0.19783, in_s=1.2501e-07, in_c=-2.037e-12, out_s=1.4019e-05, out_c=-8.7651e-07, trend_s=-1.5914e-06, trend_c=9.2461e-10, out_first=0.88032, out_last=0.87073, gain_db=39.897, mean_power=3.7284e-05, power_uw=37.284, headroom_v=0.39834, input_error=-0.00024731, input_error_mv=0.24731, output_mean=0.87513
tran ss_cold vdc=-0.2: in_start=-0.19927, in_s=1.25e-07, in_c=-2.4751e-13, out_s=1.3919e-05, out_c=-9.9813e-07, trend_s=-1.5915e-06, trend_c=2.4292e-10, out_first=0.79227, out_last=0.78313, gain_db=39.891, mean_power=2.6556e-05, power_uw=26.556, headroom_v=0.19374, input_error=-0.00022851, input_error_mv=0.22851, output_mean=0.78735
tran ss_cold vdc=0.2: in_start=0.19924, in_s=1.25e-07, in_c=-2.4751e-13, out_s=1.3919e-05, out_c=-9.9813e-07, trend_s=-1.5915e-06, trend_c=2.4292e-10, out_first=0.79227, out_last=0.78313, gain_db=39.891, mean_power=2.6556e-05, power_uw=26.556, headroom_v=0.19374, input_error=-0.00022851, input_error_mv=0.22851, output_mean=0.78735
tran ff_hot vdc=-0.2: in_start=-0.19842, in_s=1.2501e-07, in_c=-9.63e-13, out_s=1.409e-05, out_c=-6.4906e-07, trend_s=-1.5915e-06, trend_c=6.2576e-10, out_first=0.96865, out_last=0.95879, gain_db=39.903, mean_power=5.4599e-05, power_uw=54.599, headroom_v=0.62188, input_error=-0.0002636, input_error_mv=0.2636, output_mean=0.96327
tran ff_hot vdc=0.2: in_start=0.18321, in_s=1.2501e-07, in_c=-9.63e-13, out_s=1.409e-05, out_c=-6.4906e-07, trend_s=-1.5915e-06, trend_c=6.2576e-10, out_first=0.96865, out_last=0.95879, gain_db=39.903, mean_power=5.4599e-05, power_uw=54.599, headroom_v=0.62188, input_error=-0.0002636, input_error_mv=0.2636, output_mean=0.96327
tran ss_hot_low vdc=-0.2: in_start=-0.19922, in_s=1.2501e-07, in_c=-1.8923e-12, out_s=1.3849e-05, out_c=-8.4043e-07, trend_s=-1.5914e-06, trend_c=8.9328e-10, out_first=0.79246, out_last=0.78383, gain_db=39.896, mean_power=3.6534e-05, power_uw=36.534, headroom_v=0.29458, input_error=-0.00022286, input_error_mv=0.22286, output_mean=0.78779
tran ss_hot_low vdc=0.2: in_start=0.19822, in_s=1.25e-07, in_c=-1.1515e-13, out_s=1.3863e-05, out_c=-7.4652e-07, trend_s=-1.5915e-06, trend_c=1.2536e-10, out_first=0.79248, out_last=0.78384, gain_db=39.9, mean_power=3.6534e-05, power_uw=36.534, headroom_v=0.29458, input_error=-0.00022278, input_error_mv=0.22278, output_mean=0.7878
tran ff_hot_low vdc=-0.2: in_start=-0.19842, in_s=1.25e-07, in_c=-2.044e-13, out_s=1.3856e-05, out_c=-7.7636e-07, trend_s=-1.5915e-06, trend_c=2.0737e-10, out_first=0.79236, out_last=0.78367, gain_db=39.891, mean_power=3.6137e-05, power_uw=36.137, headroom_v=0.45956, input_error=-0.0002223, input_error_mv=0.2223, output_mean=0.78766
tran ff_hot_low vdc=0.2: in_start=0.18321, in_s=1.25e-07, in_c=-2.044e-13, out_s=1.3856e-05, out_c=-7.7636e-07, trend_s=-1.5915e-06, trend_c=2.0737e-10, out_first=0.79236, out_last=0.78367, gain_db=39.891, mean_power=3.6137e-05, power_uw=36.137, headroom_v=0.45956, input_error=-0.0002223, input_error_mv=0.2223, output_mean=0.78766
tran sf vdc=-0.2: in_start=-0.19926, in_s=1.25e-07, in_c=-1.4908e-13, out_s=1.4028e-05, out_c=-7.6013e-07, trend_s=-1.5915e-06, trend_c=1.5798e-10, out_first=0.88046, out_last=0.8709, gain_db=39.902, mean_power=3.7153e-05, power_uw=37.153, headroom_v=0.26355, input_error=-0.00024748, input_error_mv=0.24748, output_mean=0.87528
tran sf vdc=0.2: in_start=0.19922, in_s=1.25e-07, in_c=-1.4908e-13, out_s=1.4028e-05, out_c=-7.6013e-07, trend_s=-1.5915e-06, trend_c=1.5798e-10, out_first=0.88046, out_last=0.8709, gain_db=39.902, mean_power=3.7153e-05, power_uw=37.153, headroom_v=0.26355, input_error=-0.00024748, input_error_mv=0.24748, output_mean=0.87528
tran fs vdc=-0.2: in_start=-0.19876, in_s=1.2501e-07, in_c=-1.9718e-12, out_s=1.4024e-05, out_c=-8.8828e-07, trend_s=-1.5914e-06, trend_c=9.1075e-10, out_first=0.88026, out_last=0.87061, gain_db=39.893, mean_power=3.7412e-05, power_uw=37.412, headroom_v=0.53801, input_error=-0.00024717, input_error_mv=0.24717, output_mean=0.87504
tran fs vdc=0.2: in_start=0.18637, in_s=1.2501e-07, in_c=-1.9718e-12, out_s=1.4024e-05, out_c=-8.8828e-07, trend_s=-1.5914e-06, trend_c=9.1075e-10, out_first=0.88026, out_last=0.87061, gain_db=39.893, mean_power=3.7412e-05, power_uw=37.412, headroom_v=0.53801, input_error=-0.00024717, input_error_mv=0.24717, output_mean=0.87504
tran ss_cold_rc_low vdc=-0.2: in_start=-0.19927, in_s=1.25e-07, in_c=-2.4751e-13, out_s=1.3797e-05, out_c=-6.2508e-07, trend_s=-1.5915e-06, trend_c=2.4292e-10, out_first=0.79286, out_last=0.78461, gain_db=39.898, mean_power=3.6024e-05, power_uw=36.024, headroom_v=0.17128, input_error=-0.00021935, input_error_mv=0.21935, output_mean=0.78837
tran ss_cold_rc_low vdc=0.2: in_start=0.19924, in_s=1.25e-07, in_c=-2.4751e-13, out_s=1.3797e-05, out_c=-6.2508e-07, trend_s=-1.5915e-06, trend_c=2.4292e-10, out_first=0.79286, out_last=0.78461, gain_db=39.898, mean_power=3.6024e-05, power_uw=36.024, headroom_v=0.17128, input_error=-0.00021935, input_error_mv=0.21935, output_mean=0.78837
tran ff_hot_rc_high vdc=-0.2: in_start=-0.19841, in_s=1.2501e-07, in_c=-9.6301e-13, out_s=1.4248e-05, out_c=-9.8396e-07, trend_s=-1.5915e-06, trend_c=6.2576e-10, out_first=0.96803, out_last=0.95713, gain_db=39.902, mean_power=4.0519e-05, power_uw=40.519, headroom_v=0.64805, input_error=-0.00027425, input_error_mv=0.27425, output_mean=0.96215
tran ff_hot_rc_high vdc=0.2: in_start=0.18319, in_s=1.2501e-07, in_c=-9.6301e-13, out_s=1.4248e-05, out_c=-9.8396e-07, trend_s=-1.5915e-06, trend_c=6.2576e-10, out_first=0.96803, out_last=0.95713, gain_db=39.902, mean_power=4.0519e-05, power_uw=40.519, headroom_v=0.64805, input_error=-0.00027425, input_error_mv=0.27425, output_mean=0.96215
tran tt: in_start=1.5288e-05, in_s=1.2501e-07, in_c=-2.037e-12, out_s=1.4019e-05, out_c=-8.7651e-07, trend_s=-1.5914e-06, trend_c=9.2461e-10, out_first=0.88032, out_last=0.87073, gain_db=39.897, mean_power=3.7284e-05, power_uw=37.284, headroom_v=0.39834, input_error=-0.00024731, input_error_mv=0.24731, output_mean=0.87513
tran ss_cold: in_start=1.4304e-05, in_s=1.25e-07, in_c=-2.4751e-13, out_s=1.3919e-05, out_c=-9.9813e-07, trend_s=-1.5915e-06, trend_c=2.4292e-10, out_first=0.79227, out_last=0.78313, gain_db=39.891, mean_power=2.6556e-05, power_uw=26.556, headroom_v=0.19374, input_error=-0.00022851, input_error_mv=0.22851, output_mean=0.78735
tran ff_hot: in_start=1.671e-05, in_s=1.2501e-07, in_c=-9.63e-13, out_s=1.409e-05, out_c=-6.4906e-07, trend_s=-1.5915e-06, trend_c=6.2576e-10, out_first=0.96865, out_last=0.95879, gain_db=39.903, mean_power=5.4599e-05, power_uw=54.599, headroom_v=0.62188, input_error=-0.0002636, input_error_mv=0.2636, output_mean=0.96327
tran ss_hot_low: in_start=1.4583e-05, in_s=1.25e-07, in_c=-1.1515e-13, out_s=1.3863e-05, out_c=-7.4652e-07, trend_s=-1.5915e-06, trend_c=1.2536e-10, out_first=0.79248, out_last=0.78384, gain_db=39.9, mean_power=3.6534e-05, power_uw=36.534, headroom_v=0.29458, input_error=-0.00022278, input_error_mv=0.22278, output_mean=0.7878
tran ff_hot_low: in_start=1.4201e-05, in_s=1.25e-07, in_c=-2.044e-13, out_s=1.3856e-05, out_c=-7.7636e-07, trend_s=-1.5915e-06, trend_c=2.0737e-10, out_first=0.79236, out_last=0.78367, gain_db=39.891, mean_power=3.6137e-05, power_uw=36.137, headroom_v=0.45956, input_error=-0.0002223, input_error_mv=0.2223, output_mean=0.78766
tran sf: in_start=1.6185e-05, in_s=1.25e-07, in_c=-1.4908e-13, out_s=1.4028e-05, out_c=-7.6013e-07, trend_s=-1.5915e-06, trend_c=1.5798e-10, out_first=0.88046, out_last=0.8709, gain_db=39.902, mean_power=3.7153e-05, power_uw=37.153, headroom_v=0.26355, input_error=-0.00024748, input_error_mv=0.24748, output_mean=0.87528
tran fs: in_start=1.446e-05, in_s=1.2501e-07, in_c=-1.9718e-12, out_s=1.4024e-05, out_c=-8.8827e-07, trend_s=-1.5914e-06, trend_c=9.1075e-10, out_first=0.88026, out_last=0.87061, gain_db=39.893, mean_power=3.7412e-05, power_uw=37.412, headroom_v=0.53801, input_error=-0.00024717, input_error_mv=0.24717, output_mean=0.87504
tran ss_cold_rc_low: in_start=1.4175e-05, in_s=1.25e-07, in_c=-2.4751e-13, out_s=1.3797e-05, out_c=-6.2508e-07, trend_s=-1.5915e-06, trend_c=2.4292e-10, out_first=0.79286, out_last=0.78461, gain_db=39.898, mean_power=3.6024e-05, power_uw=36.024, headroom_v=0.17128, input_error=-0.00021935, input_error_mv=0.21935, output_mean=0.78837
tran ff_hot_rc_high: in_start=1.7121e-05, in_s=1.2501e-07, in_c=-9.6301e-13, out_s=1.4248e-05, out_c=-9.8397e-07, trend_s=-1.5915e-06, trend_c=6.2576e-10, out_first=0.96803, out_last=0.95713, gain_db=39.902, mean_power=4.0519e-05, power_uw=40.519, headroom_v=0.64805, input_error=-0.00027425, input_error_mv=0.27425, output_mean=0.96215
row function_typical, met on the schematic: 39.8972 dB (at least 39.3, at most 40.7) at tt vdc=-0.2; 2 values from 39.897 to 39.897
row function, met on the schematic: 39.8906 dB (at least 39.3, at most 40.7) at ff_hot_low vdc=-0.2; 18 values from 39.891 to 39.903
row power, met on the schematic: 37.2843 uW (at most 60) at tt
row tail_headroom, met on the schematic: 0.1712822 V (at least 0.15) at ss_cold_rc_low; 9 values from 0.17128 to 0.64805
row settled_after_release, met on the schematic: 0.274246 mV (at most 1) at ff_hot_rc_high; 9 values from 0.21935 to 0.27425
Not a sign-off. Schematic of mudprobe_bias, mudprobe_divider; runs in build/signoff/crossings.sim.tran/spec
```
