# Crossing corners

Written by make crossings, which copies what each command below printed.

## openloop

```
$ signoff sim sweeps/crossings.toml openloop
openloop tt: a0=83.988, gain_100k=23.139, unity=5.9166e+05, unity_phase=-185.54, gain_at_120=22.117, a0_db=83.988, gbw_mhz=1.4353, phase_margin_unity_deg=-5.5397, min_gain_60deg_db=22.117, headroom_v=0.43567, supply_ua=18.523
openloop ss_cold: a0=83.351, gain_100k=20.754, unity=4.9639e+05, unity_phase=-180.64, gain_at_120=20.483, a0_db=83.351, gbw_mhz=1.0907, phase_margin_unity_deg=-0.6374, min_gain_60deg_db=20.483, headroom_v=0.22897, supply_ua=14.683
openloop ff_hot: a0=84.506, gain_100k=25.681, unity=7.1255e+05, unity_phase=-191.66, gain_at_120=23.976, a0_db=84.506, gbw_mhz=1.9233, phase_margin_unity_deg=-11.658, min_gain_60deg_db=23.976, headroom_v=0.66279, supply_ua=24.637
openloop sf: a0=83.979, gain_100k=23.211, unity=5.9436e+05, unity_phase=-184.9, gain_at_120=22.12, a0_db=83.979, gbw_mhz=1.4472, phase_margin_unity_deg=-4.8966, min_gain_60deg_db=22.12, headroom_v=0.30062, supply_ua=18.468
openloop fs: a0=83.744, gain_100k=23.038, unity=5.8832e+05, unity_phase=-186.31, gain_at_120=22.098, a0_db=83.743, gbw_mhz=1.4187, phase_margin_unity_deg=-6.3066, min_gain_60deg_db=22.098, headroom_v=0.57575, supply_ua=18.575
openloop tt_cold_low: a0=83.294, gain_100k=22.574, unity=5.7014e+05, unity_phase=-183.51, gain_at_120=21.581, a0_db=83.294, gbw_mhz=1.3449, phase_margin_unity_deg=-3.5135, min_gain_60deg_db=21.581, headroom_v=0.30168, supply_ua=16.737
openloop tt_cold_low_rc_low: a0=83.195, gain_100k=24.752, unity=6.7343e+05, unity_phase=-186.44, gain_at_120=22.844, a0_db=83.195, gbw_mhz=1.7283, phase_margin_unity_deg=-6.4431, min_gain_60deg_db=22.844, headroom_v=0.28945, supply_ua=19.815
openloop tt_cold_low_rc_high: a0=83.367, gain_100k=20.664, unity=4.9387e+05, unity_phase=-180.77, gain_at_120=20.428, a0_db=83.367, gbw_mhz=1.0795, phase_margin_unity_deg=-0.7726, min_gain_60deg_db=20.428, headroom_v=0.31126, supply_ua=14.601
openloop tt_cold_high: a0=83.909, gain_100k=23.138, unity=5.9645e+05, unity_phase=-184.2, gain_at_120=21.833, a0_db=83.909, gbw_mhz=1.4351, phase_margin_unity_deg=-4.196, min_gain_60deg_db=21.833, headroom_v=0.47839, supply_ua=17.668
openloop tt_cold_high_rc_low: a0=83.816, gain_100k=25.313, unity=7.0391e+05, unity_phase=-187.14, gain_at_120=23.115, a0_db=83.816, gbw_mhz=1.8435, phase_margin_unity_deg=-7.1414, min_gain_60deg_db=23.115, headroom_v=0.46604, supply_ua=20.907
openloop tt_cold_high_rc_high: a0=83.978, gain_100k=21.231, unity=5.1727e+05, unity_phase=-181.44, gain_at_120=20.662, a0_db=83.978, gbw_mhz=1.1522, phase_margin_unity_deg=-1.4418, min_gain_60deg_db=20.662, headroom_v=0.48807, supply_ua=15.418
openloop tt_hot_low: a0=83.854, gain_100k=23.227, unity=5.8914e+05, unity_phase=-187.82, gain_at_120=22.583, a0_db=83.853, gbw_mhz=1.4499, phase_margin_unity_deg=-7.8161, min_gain_60deg_db=22.583, headroom_v=0.4172, supply_ua=20.105
openloop tt_hot_low_rc_low: a0=83.638, gain_100k=25.352, unity=6.9226e+05, unity_phase=-190.76, gain_at_120=23.829, a0_db=83.638, gbw_mhz=1.8519, phase_margin_unity_deg=-10.756, min_gain_60deg_db=23.829, headroom_v=0.40331, supply_ua=23.759
openloop tt_hot_low_rc_high: a0=84.005, gain_100k=21.354, unity=5.1255e+05, unity_phase=-185.06, gain_at_120=21.438, a0_db=84.005, gbw_mhz=1.1687, phase_margin_unity_deg=-5.0594, min_gain_60deg_db=21.438, headroom_v=0.42805, supply_ua=17.566
openloop tt_hot_high: a0=84.711, gain_100k=23.685, unity=6.1083e+05, unity_phase=-188.4, gain_at_120=22.8, a0_db=84.711, gbw_mhz=1.5284, phase_margin_unity_deg=-8.4039, min_gain_60deg_db=22.8, headroom_v=0.59424, supply_ua=20.992
openloop tt_hot_high_rc_low: a0=84.54, gain_100k=25.81, unity=7.1697e+05, unity_phase=-191.36, gain_at_120=24.064, a0_db=84.54, gbw_mhz=1.952, phase_margin_unity_deg=-11.36, min_gain_60deg_db=24.064, headroom_v=0.58023, supply_ua=24.798
openloop tt_hot_high_rc_high: a0=84.834, gain_100k=21.813, unity=5.3151e+05, unity_phase=-185.63, gain_at_120=21.639, a0_db=84.834, gbw_mhz=1.2322, phase_margin_unity_deg=-5.6282, min_gain_60deg_db=21.639, headroom_v=0.60518, supply_ua=18.346
openloop ss_cold_low: a0=83.268, gain_100k=22.664, unity=5.7308e+05, unity_phase=-183.34, gain_at_120=21.635, a0_db=83.268, gbw_mhz=1.359, phase_margin_unity_deg=-3.3439, min_gain_60deg_db=21.635, headroom_v=0.21939, supply_ua=16.836
openloop ss_cold_low_rc_low: a0=83.159, gain_100k=24.844, unity=6.7695e+05, unity_phase=-186.24, gain_at_120=22.899, a0_db=83.159, gbw_mhz=1.7467, phase_margin_unity_deg=-6.2385, min_gain_60deg_db=22.899, headroom_v=0.20717, supply_ua=19.941
openloop ss_cold_high: a0=83.836, gain_100k=23.241, unity=5.9984e+05, unity_phase=-184.01, gain_at_120=21.899, a0_db=83.836, gbw_mhz=1.4523, phase_margin_unity_deg=-4.0122, min_gain_60deg_db=21.899, headroom_v=0.39604, supply_ua=17.78
openloop ss_cold_high_rc_low: a0=83.728, gain_100k=25.419, unity=7.0772e+05, unity_phase=-186.91, gain_at_120=23.182, a0_db=83.728, gbw_mhz=1.8662, phase_margin_unity_deg=-6.9107, min_gain_60deg_db=23.182, headroom_v=0.38369, supply_ua=21.05
openloop ss_cold_high_rc_high: a0=83.918, gain_100k=21.333, unity=5.202e+05, unity_phase=-181.3, gain_at_120=20.727, a0_db=83.918, gbw_mhz=1.1659, phase_margin_unity_deg=-1.2983, min_gain_60deg_db=20.727, headroom_v=0.40571, supply_ua=15.512
openloop ss_hot_low: a0=84.021, gain_100k=23.333, unity=5.9218e+05, unity_phase=-187.58, gain_at_120=22.651, a0_db=84.021, gbw_mhz=1.4677, phase_margin_unity_deg=-7.5752, min_gain_60deg_db=22.651, headroom_v=0.33455, supply_ua=20.225
openloop ss_hot_low_rc_low: a0=83.825, gain_100k=25.466, unity=6.9601e+05, unity_phase=-190.48, gain_at_120=23.905, a0_db=83.825, gbw_mhz=1.8762, phase_margin_unity_deg=-10.478, min_gain_60deg_db=23.905, headroom_v=0.32066, supply_ua=23.911
openloop ss_hot_low_rc_high: a0=84.161, gain_100k=21.455, unity=5.1522e+05, unity_phase=-184.85, gain_at_120=21.501, a0_db=84.161, gbw_mhz=1.1824, phase_margin_unity_deg=-4.8515, min_gain_60deg_db=21.501, headroom_v=0.3454, supply_ua=17.665
openloop ss_hot_high: a0=84.702, gain_100k=23.798, unity=6.143e+05, unity_phase=-188.17, gain_at_120=22.873, a0_db=84.703, gbw_mhz=1.5484, phase_margin_unity_deg=-8.1694, min_gain_60deg_db=22.873, headroom_v=0.51155, supply_ua=21.122
openloop ss_hot_high_rc_low: a0=84.529, gain_100k=25.93, unity=7.2122e+05, unity_phase=-191.09, gain_at_120=24.145, a0_db=84.529, gbw_mhz=1.9793, phase_margin_unity_deg=-11.088, min_gain_60deg_db=24.145, headroom_v=0.49754, supply_ua=24.963
openloop ss_hot_high_rc_high: a0=84.828, gain_100k=21.921, unity=5.3456e+05, unity_phase=-185.43, gain_at_120=21.707, a0_db=84.828, gbw_mhz=1.2475, phase_margin_unity_deg=-5.4285, min_gain_60deg_db=21.707, headroom_v=0.52249, supply_ua=18.454
openloop ff_cold_low: a0=83.282, gain_100k=22.475, unity=5.6717e+05, unity_phase=-183.73, gain_at_120=21.52, a0_db=83.282, gbw_mhz=1.3297, phase_margin_unity_deg=-3.7284, min_gain_60deg_db=21.52, headroom_v=0.38386, supply_ua=16.638
openloop ff_cold_low_rc_low: a0=83.187, gain_100k=24.649, unity=6.6988e+05, unity_phase=-186.7, gain_at_120=22.779, a0_db=83.187, gbw_mhz=1.7079, phase_margin_unity_deg=-6.7033, min_gain_60deg_db=22.779, headroom_v=0.37162, supply_ua=19.69
openloop ff_cold_low_rc_high: a0=83.349, gain_100k=20.567, unity=4.9132e+05, unity_phase=-180.95, gain_at_120=20.368, a0_db=83.349, gbw_mhz=1.0675, phase_margin_unity_deg=-0.9461, min_gain_60deg_db=20.368, headroom_v=0.39345, supply_ua=14.519
openloop ff_cold_high: a0=83.981, gain_100k=23.03, unity=5.9315e+05, unity_phase=-184.41, gain_at_120=21.765, a0_db=83.981, gbw_mhz=1.4174, phase_margin_unity_deg=-4.4118, min_gain_60deg_db=21.765, headroom_v=0.5606, supply_ua=17.557
openloop ff_cold_high_rc_low: a0=83.897, gain_100k=25.2, unity=7e+05, unity_phase=-187.41, gain_at_120=23.043, a0_db=83.897, gbw_mhz=1.8196, phase_margin_unity_deg=-7.4055, min_gain_60deg_db=23.044, headroom_v=0.54825, supply_ua=20.768
openloop ff_cold_high_rc_high: a0=84.039, gain_100k=21.125, unity=5.1433e+05, unity_phase=-181.62, gain_at_120=20.595, a0_db=84.039, gbw_mhz=1.1383, phase_margin_unity_deg=-1.6185, min_gain_60deg_db=20.595, headroom_v=0.57028, supply_ua=15.327
openloop ff_hot_low: a0=83.477, gain_100k=23.112, unity=5.8598e+05, unity_phase=-188.08, gain_at_120=22.506, a0_db=83.477, gbw_mhz=1.4309, phase_margin_unity_deg=-8.0847, min_gain_60deg_db=22.506, headroom_v=0.49973, supply_ua=19.986
openloop ff_hot_low_rc_low: a0=83.211, gain_100k=25.228, unity=6.8833e+05, unity_phase=-191.07, gain_at_120=23.744, a0_db=83.211, gbw_mhz=1.8255, phase_margin_unity_deg=-11.066, min_gain_60deg_db=23.744, headroom_v=0.48583, supply_ua=23.608
openloop ff_hot_low_rc_high: a0=83.66, gain_100k=21.247, unity=5.0983e+05, unity_phase=-185.29, gain_at_120=21.37, a0_db=83.66, gbw_mhz=1.1544, phase_margin_unity_deg=-5.2932, min_gain_60deg_db=21.37, headroom_v=0.51057, supply_ua=17.467
openloop ff_hot_high: a0=84.682, gain_100k=23.566, unity=6.0726e+05, unity_phase=-188.66, gain_at_120=22.721, a0_db=84.682, gbw_mhz=1.5076, phase_margin_unity_deg=-8.6606, min_gain_60deg_db=22.721, headroom_v=0.6768, supply_ua=20.865
openloop ff_hot_high_rc_high: a0=84.804, gain_100k=21.698, unity=5.2844e+05, unity_phase=-185.84, gain_at_120=21.564, a0_db=84.804, gbw_mhz=1.2159, phase_margin_unity_deg=-5.8434, min_gain_60deg_db=21.564, headroom_v=0.68777, supply_ua=18.24
openloop sf_cold_low: a0=83.28, gain_100k=22.604, unity=5.7196e+05, unity_phase=-182.93, gain_at_120=21.548, a0_db=83.28, gbw_mhz=1.3495, phase_margin_unity_deg=-2.9261, min_gain_60deg_db=21.548, headroom_v=0.16696, supply_ua=16.67
openloop sf_cold_low_rc_low: a0=83.162, gain_100k=24.778, unity=6.7578e+05, unity_phase=-185.81, gain_at_120=22.802, a0_db=83.162, gbw_mhz=1.7334, phase_margin_unity_deg=-5.8092, min_gain_60deg_db=22.802, headroom_v=0.15485, supply_ua=19.733
openloop sf_cold_low_rc_high: a0=83.37, gain_100k=20.699, unity=4.9539e+05, unity_phase=-180.24, gain_at_120=20.405, a0_db=83.37, gbw_mhz=1.0838, phase_margin_unity_deg=-0.238, min_gain_60deg_db=20.405, headroom_v=0.17644, supply_ua=14.544
openloop sf_cold_high: a0=83.813, gain_100k=23.198, unity=5.9893e+05, unity_phase=-183.57, gain_at_120=21.826, a0_db=83.813, gbw_mhz=1.4451, phase_margin_unity_deg=-3.5653, min_gain_60deg_db=21.826, headroom_v=0.34352, supply_ua=17.618
openloop sf_cold_high_rc_low: a0=83.695, gain_100k=25.373, unity=7.0675e+05, unity_phase=-186.43, gain_at_120=23.102, a0_db=83.695, gbw_mhz=1.8562, phase_margin_unity_deg=-6.4309, min_gain_60deg_db=23.102, headroom_v=0.33127, supply_ua=20.848
openloop sf_cold_high_rc_high: a0=83.905, gain_100k=21.294, unity=5.1942e+05, unity_phase=-180.88, gain_at_120=20.662, a0_db=83.905, gbw_mhz=1.1606, phase_margin_unity_deg=-0.883, min_gain_60deg_db=20.662, headroom_v=0.35311, supply_ua=15.376
openloop sf_hot_low: a0=84.157, gain_100k=23.297, unity=5.9159e+05, unity_phase=-187.1, gain_at_120=22.584, a0_db=84.157, gbw_mhz=1.4616, phase_margin_unity_deg=-7.1019, min_gain_60deg_db=22.584, headroom_v=0.28201, supply_ua=20.044
openloop sf_hot_low_rc_low: a0=83.975, gain_100k=25.43, unity=6.9553e+05, unity_phase=-189.98, gain_at_120=23.833, a0_db=83.975, gbw_mhz=1.8685, phase_margin_unity_deg=-9.9818, min_gain_60deg_db=23.833, headroom_v=0.26825, supply_ua=23.685
openloop sf_hot_low_rc_high: a0=84.29, gain_100k=21.419, unity=5.1457e+05, unity_phase=-184.4, gain_at_120=21.437, a0_db=84.29, gbw_mhz=1.1775, phase_margin_unity_deg=-4.4003, min_gain_60deg_db=21.437, headroom_v=0.29276, supply_ua=17.514
openloop sf_hot_high: a0=84.718, gain_100k=23.769, unity=6.1391e+05, unity_phase=-187.71, gain_at_120=22.812, a0_db=84.718, gbw_mhz=1.5434, phase_margin_unity_deg=-7.7064, min_gain_60deg_db=22.812, headroom_v=0.45897, supply_ua=20.942
openloop sf_hot_high_rc_low: a0=84.544, gain_100k=25.903, unity=7.2099e+05, unity_phase=-190.6, gain_at_120=24.081, a0_db=84.544, gbw_mhz=1.973, phase_margin_unity_deg=-10.599, min_gain_60deg_db=24.081, headroom_v=0.44509, supply_ua=24.738
openloop sf_hot_high_rc_high: a0=84.845, gain_100k=21.892, unity=5.3407e+05, unity_phase=-184.99, gain_at_120=21.649, a0_db=84.845, gbw_mhz=1.2433, phase_margin_unity_deg=-4.9882, min_gain_60deg_db=21.649, headroom_v=0.46982, supply_ua=18.303
openloop fs_cold_low: a0=82.989, gain_100k=22.509, unity=5.6791e+05, unity_phase=-184.29, gain_at_120=21.591, a0_db=82.989, gbw_mhz=1.335, phase_margin_unity_deg=-4.2933, min_gain_60deg_db=21.591, headroom_v=0.44149, supply_ua=16.796
openloop fs_cold_low_rc_low: a0=82.863, gain_100k=24.682, unity=6.7053e+05, unity_phase=-187.31, gain_at_120=22.852, a0_db=82.863, gbw_mhz=1.7143, phase_margin_unity_deg=-7.309, min_gain_60deg_db=22.852, headroom_v=0.42913, supply_ua=19.886
openloop fs_cold_low_rc_high: a0=83.074, gain_100k=20.601, unity=4.9206e+05, unity_phase=-181.47, gain_at_120=20.435, a0_db=83.074, gbw_mhz=1.0717, phase_margin_unity_deg=-1.4743, min_gain_60deg_db=20.435, headroom_v=0.45117, supply_ua=14.652
openloop fs_cold_high: a0=83.961, gain_100k=23.058, unity=5.9362e+05, unity_phase=-184.96, gain_at_120=21.833, a0_db=83.961, gbw_mhz=1.422, phase_margin_unity_deg=-4.9608, min_gain_60deg_db=21.832, headroom_v=0.61826, supply_ua=17.716
openloop fs_cold_high_rc_low: a0=83.877, gain_100k=25.226, unity=7.0033e+05, unity_phase=-187.99, gain_at_120=23.114, a0_db=83.877, gbw_mhz=1.8251, phase_margin_unity_deg=-7.9949, min_gain_60deg_db=23.114, headroom_v=0.60579, supply_ua=20.965
openloop fs_cold_high_rc_high: a0=84.018, gain_100k=21.154, unity=5.1487e+05, unity_phase=-182.13, gain_at_120=20.66, a0_db=84.017, gbw_mhz=1.142, phase_margin_unity_deg=-2.1318, min_gain_60deg_db=20.66, headroom_v=0.62803, supply_ua=15.46
openloop fs_hot_low: a0=81.818, gain_100k=23.113, unity=5.8585e+05, unity_phase=-188.67, gain_at_120=22.542, a0_db=81.819, gbw_mhz=1.431, phase_margin_unity_deg=-8.6737, min_gain_60deg_db=22.542, headroom_v=0.55744, supply_ua=20.163
openloop fs_hot_low_rc_low: a0=81.311, gain_100k=25.223, unity=6.8791e+05, unity_phase=-191.7, gain_at_120=23.777, a0_db=81.311, gbw_mhz=1.8245, phase_margin_unity_deg=-11.7, min_gain_60deg_db=23.777, headroom_v=0.54337, supply_ua=23.828
openloop fs_hot_low_rc_high: a0=82.158, gain_100k=21.25, unity=5.0982e+05, unity_phase=-185.84, gain_at_120=21.405, a0_db=82.158, gbw_mhz=1.1547, phase_margin_unity_deg=-5.8393, min_gain_60deg_db=21.405, headroom_v=0.56842, supply_ua=17.616
openloop fs_hot_high: a0=84.422, gain_100k=23.574, unity=6.0712e+05, unity_phase=-189.21, gain_at_120=22.772, a0_db=84.421, gbw_mhz=1.5091, phase_margin_unity_deg=-9.2138, min_gain_60deg_db=22.772, headroom_v=0.73455, supply_ua=21.042
openloop fs_hot_high_rc_low: a0=84.209, gain_100k=25.683, unity=7.1197e+05, unity_phase=-192.24, gain_at_120=24.025, a0_db=84.209, gbw_mhz=1.9237, phase_margin_unity_deg=-12.24, min_gain_60deg_db=24.025, headroom_v=0.72039, supply_ua=24.859
openloop fs_hot_high_rc_high: a0=84.569, gain_100k=21.716, unity=5.2872e+05, unity_phase=-186.38, gain_at_120=21.62, a0_db=84.569, gbw_mhz=1.2185, phase_margin_unity_deg=-6.3803, min_gain_60deg_db=21.62, headroom_v=0.74556, supply_ua=18.39
row open_loop_gain, met: 81.3109 dB (at least 80) at fs_hot_low_rc_low; 63 values from 81.311 to 84.845
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.openloop/spec
```

## trim

```
$ signoff sim sweeps/crossings.toml trim
trim tt: f_low_hz=3.2154, f_low_untrimmed_hz=3.2154, code=4, f_low_code0_hz=1.4901, f_low_code1_hz=1.953, f_low_code2_hz=2.3918, f_low_code3_hz=2.8261, f_low_code4_hz=3.2154, f_low_code5_hz=3.6253, f_low_code6_hz=4.0187, f_low_code7_hz=4.41, leg_vds_v=0.52477
trim ss_cold: f_low_hz=3.1142, f_low_untrimmed_hz=2.7482, code=5, f_low_code0_hz=1.254, f_low_code1_hz=1.6548, f_low_code2_hz=2.036, f_low_code3_hz=2.4172, f_low_code4_hz=2.7482, f_low_code5_hz=3.1142, f_low_code6_hz=3.4623, f_low_code7_hz=3.814, leg_vds_v=0.30797
trim ff_hot: f_low_hz=3.3329, f_low_untrimmed_hz=3.7853, code=3, f_low_code0_hz=1.8009, f_low_code1_hz=2.3357, f_low_code2_hz=2.8412, f_low_code3_hz=3.3329, f_low_code4_hz=3.7853, f_low_code5_hz=4.2452, f_low_code6_hz=4.6853, f_low_code7_hz=5.1183, leg_vds_v=0.76772
trim sf: f_low_hz=3.2496, f_low_untrimmed_hz=3.2496, code=4, f_low_code0_hz=1.4891, f_low_code1_hz=1.9606, f_low_code2_hz=2.4083, f_low_code3_hz=2.8549, f_low_code4_hz=3.2496, f_low_code5_hz=3.6755, f_low_code6_hz=4.0828, f_low_code7_hz=4.4913, leg_vds_v=0.38877
trim fs: f_low_hz=3.167, f_low_untrimmed_hz=3.167, code=4, f_low_code0_hz=1.4915, f_low_code1_hz=1.9426, f_low_code2_hz=2.3696, f_low_code3_hz=2.7873, f_low_code4_hz=3.167, f_low_code5_hz=3.5599, f_low_code6_hz=3.9352, f_low_code7_hz=4.3062, leg_vds_v=0.66575
trim tt_cold_low: f_low_hz=3.0813, f_low_untrimmed_hz=3.0813, code=4, f_low_code0_hz=1.4219, f_low_code1_hz=1.8681, f_low_code2_hz=2.2904, f_low_code3_hz=2.711, f_low_code4_hz=3.0813, f_low_code5_hz=3.4799, f_low_code6_hz=3.8615, f_low_code7_hz=4.243, leg_vds_v=0.38397
trim tt_cold_low_rc_low: f_low_hz=3.1279, f_low_untrimmed_hz=3.5537, code=3, f_low_code0_hz=1.6509, f_low_code1_hz=2.1635, f_low_code2_hz=2.6481, f_low_code3_hz=3.1279, f_low_code4_hz=3.5537, f_low_code5_hz=4.0069, f_low_code6_hz=4.44, f_low_code7_hz=4.872, leg_vds_v=0.37615
trim tt_cold_low_rc_high: f_low_hz=3.0979, f_low_untrimmed_hz=2.7386, code=5, f_low_code0_hz=1.2571, f_low_code1_hz=1.6548, f_low_code2_hz=2.0326, f_low_code3_hz=2.4084, f_low_code4_hz=2.7386, f_low_code5_hz=3.0979, f_low_code6_hz=3.4402, f_low_code7_hz=3.7838, leg_vds_v=0.39026
trim tt_cold_high: f_low_hz=3.2622, f_low_untrimmed_hz=3.2622, code=4, f_low_code0_hz=1.5067, f_low_code1_hz=1.9754, f_low_code2_hz=2.4217, f_low_code3_hz=2.8619, f_low_code4_hz=3.2622, f_low_code5_hz=3.6797, f_low_code6_hz=4.0806, f_low_code7_hz=4.479, leg_vds_v=0.56093
trim tt_cold_high_rc_low: f_low_hz=3.2972, f_low_untrimmed_hz=3.7562, code=3, f_low_code0_hz=1.7472, f_low_code1_hz=2.2845, f_low_code2_hz=2.7958, f_low_code3_hz=3.2972, f_low_code4_hz=3.7562, f_low_code5_hz=4.2301, f_low_code6_hz=4.6846, f_low_code7_hz=5.1349, leg_vds_v=0.55312
trim tt_cold_high_rc_high: f_low_hz=3.2793, f_low_untrimmed_hz=2.9033, code=5, f_low_code0_hz=1.334, f_low_code1_hz=1.7522, f_low_code2_hz=2.1515, f_low_code3_hz=2.5463, f_low_code4_hz=2.9033, f_low_code5_hz=3.2793, f_low_code6_hz=3.6398, f_low_code7_hz=3.9995, leg_vds_v=0.56721
trim tt_hot_low: f_low_hz=3.1949, f_low_untrimmed_hz=3.1949, code=4, f_low_code0_hz=1.4915, f_low_code1_hz=1.9512, f_low_code2_hz=2.3851, f_low_code3_hz=2.8151, f_low_code4_hz=3.1949, f_low_code5_hz=3.6001, f_low_code6_hz=3.9857, f_low_code7_hz=4.3708, leg_vds_v=0.51658
trim tt_hot_low_rc_low: f_low_hz=3.2241, f_low_untrimmed_hz=3.6581, code=3, f_low_code0_hz=1.72, f_low_code1_hz=2.244, f_low_code2_hz=2.7377, f_low_code3_hz=3.2241, f_low_code4_hz=3.6581, f_low_code5_hz=4.115, f_low_code6_hz=4.5497, f_low_code7_hz=4.9823, leg_vds_v=0.50814
trim tt_hot_low_rc_high: f_low_hz=3.223, f_low_untrimmed_hz=2.8561, code=5, f_low_code0_hz=1.3266, f_low_code1_hz=1.7386, f_low_code2_hz=2.1291, f_low_code3_hz=2.5155, f_low_code4_hz=2.8561, f_low_code5_hz=3.223, f_low_code6_hz=3.5725, f_low_code7_hz=3.9219, leg_vds_v=0.52337
trim tt_hot_high: f_low_hz=3.3384, f_low_untrimmed_hz=3.3384, code=4, f_low_code0_hz=1.5603, f_low_code1_hz=2.0377, f_low_code2_hz=2.4901, f_low_code3_hz=2.9354, f_low_code4_hz=3.3384, f_low_code5_hz=3.7582, f_low_code6_hz=4.1591, f_low_code7_hz=4.557, leg_vds_v=0.69392
trim tt_hot_high_rc_low: f_low_hz=3.3581, f_low_untrimmed_hz=3.8183, code=3, f_low_code0_hz=1.7974, f_low_code1_hz=2.3407, f_low_code2_hz=2.855, f_low_code3_hz=3.3581, f_low_code4_hz=3.8183, f_low_code5_hz=4.2907, f_low_code6_hz=4.7421, f_low_code7_hz=5.1888, leg_vds_v=0.68549
trim tt_hot_high_rc_high: f_low_hz=3.3681, f_low_untrimmed_hz=2.9881, code=5, f_low_code0_hz=1.3889, f_low_code1_hz=1.8172, f_low_code2_hz=2.2249, f_low_code3_hz=2.6256, f_low_code4_hz=2.9881, f_low_code5_hz=3.3681, f_low_code6_hz=3.7319, f_low_code7_hz=4.0934, leg_vds_v=0.7007
trim ss_cold_low: f_low_hz=3.0974, f_low_untrimmed_hz=3.0974, code=4, f_low_code0_hz=1.4199, f_low_code1_hz=1.8705, f_low_code2_hz=2.2974, f_low_code3_hz=2.7245, f_low_code4_hz=3.0974, f_low_code5_hz=3.5046, f_low_code6_hz=3.8935, f_low_code7_hz=4.2842, leg_vds_v=0.30171
trim ss_cold_low_rc_low: f_low_hz=3.1496, f_low_untrimmed_hz=3.5796, code=3, f_low_code0_hz=1.6512, f_low_code1_hz=2.1701, f_low_code2_hz=2.6613, f_low_code3_hz=3.1496, f_low_code4_hz=3.5796, f_low_code5_hz=4.0442, f_low_code6_hz=4.4868, f_low_code7_hz=4.9306, leg_vds_v=0.29393
trim ss_cold_high: f_low_hz=3.2838, f_low_untrimmed_hz=3.2838, code=4, f_low_code0_hz=1.5062, f_low_code1_hz=1.9801, f_low_code2_hz=2.4321, f_low_code3_hz=2.8795, f_low_code4_hz=3.2838, f_low_code5_hz=3.711, f_low_code6_hz=4.1203, f_low_code7_hz=4.5291, leg_vds_v=0.47865
trim ss_cold_high_rc_low: f_low_hz=3.3245, f_low_untrimmed_hz=3.7891, code=3, f_low_code0_hz=1.7496, f_low_code1_hz=2.294, f_low_code2_hz=2.8132, f_low_code3_hz=3.3245, f_low_code4_hz=3.7891, f_low_code5_hz=4.2756, f_low_code6_hz=4.7409, f_low_code7_hz=5.2043, leg_vds_v=0.47088
trim ss_cold_high_rc_high: f_low_hz=3.3012, f_low_untrimmed_hz=2.9182, code=5, f_low_code0_hz=1.3321, f_low_code1_hz=1.7542, f_low_code2_hz=2.1575, f_low_code3_hz=2.5585, f_low_code4_hz=2.9182, f_low_code5_hz=3.3012, f_low_code6_hz=3.6697, f_low_code7_hz=4.0381, leg_vds_v=0.4849
trim ss_hot_low: f_low_hz=3.2138, f_low_untrimmed_hz=3.2138, code=4, f_low_code0_hz=1.4898, f_low_code1_hz=1.9542, f_low_code2_hz=2.393, f_low_code3_hz=2.8296, f_low_code4_hz=3.2138, f_low_code5_hz=3.6266, f_low_code6_hz=4.0214, f_low_code7_hz=4.4158, leg_vds_v=0.43411
trim ss_hot_low_rc_low: f_low_hz=3.2476, f_low_untrimmed_hz=3.6881, code=3, f_low_code0_hz=1.7208, f_low_code1_hz=2.2513, f_low_code2_hz=2.7518, f_low_code3_hz=3.2476, f_low_code4_hz=3.6881, f_low_code5_hz=4.1546, f_low_code6_hz=4.6003, f_low_code7_hz=5.0441, leg_vds_v=0.42571
trim ss_hot_low_rc_high: f_low_hz=3.2428, f_low_untrimmed_hz=2.8689, code=5, f_low_code0_hz=1.3233, f_low_code1_hz=1.7389, f_low_code2_hz=2.1334, f_low_code3_hz=2.5255, f_low_code4_hz=2.8689, f_low_code5_hz=3.2428, f_low_code6_hz=3.5986, f_low_code7_hz=3.956, leg_vds_v=0.44087
trim ss_hot_high: f_low_hz=3.3621, f_low_untrimmed_hz=3.3621, code=4, f_low_code0_hz=1.5595, f_low_code1_hz=2.0421, f_low_code2_hz=2.5004, f_low_code3_hz=2.9532, f_low_code4_hz=3.3621, f_low_code5_hz=3.7898, f_low_code6_hz=4.2003, f_low_code7_hz=4.6083, leg_vds_v=0.61144
trim ss_hot_high_rc_low: f_low_hz=3.3856, f_low_untrimmed_hz=3.8533, code=3, f_low_code0_hz=1.7994, f_low_code1_hz=2.3501, f_low_code2_hz=2.8721, f_low_code3_hz=3.3856, f_low_code4_hz=3.8533, f_low_code5_hz=4.3363, f_low_code6_hz=4.7989, f_low_code7_hz=5.2573, leg_vds_v=0.60305
trim ss_hot_high_rc_high: f_low_hz=3.3921, f_low_untrimmed_hz=3.0044, code=5, f_low_code0_hz=1.3865, f_low_code1_hz=1.8189, f_low_code2_hz=2.2311, f_low_code3_hz=2.6384, f_low_code4_hz=3.0044, f_low_code5_hz=3.3921, f_low_code6_hz=3.7631, f_low_code7_hz=4.1329, leg_vds_v=0.61819
trim ff_cold_low: f_low_hz=3.0595, f_low_untrimmed_hz=3.0595, code=4, f_low_code0_hz=1.4226, f_low_code1_hz=1.8635, f_low_code2_hz=2.2804, f_low_code3_hz=2.6932, f_low_code4_hz=3.0595, f_low_code5_hz=3.4491, f_low_code6_hz=3.8213, f_low_code7_hz=4.1924, leg_vds_v=0.46608
trim ff_cold_low_rc_low: f_low_hz=3.1008, f_low_untrimmed_hz=3.5209, code=3, f_low_code0_hz=1.649, f_low_code1_hz=2.1542, f_low_code2_hz=2.6307, f_low_code3_hz=3.1008, f_low_code4_hz=3.5209, f_low_code5_hz=3.962, f_low_code6_hz=4.3834, f_low_code7_hz=4.8027, leg_vds_v=0.45821
trim ff_cold_low_rc_high: f_low_hz=3.0757, f_low_untrimmed_hz=2.7242, code=5, f_low_code0_hz=1.2593, f_low_code1_hz=1.653, f_low_code2_hz=2.0267, f_low_code3_hz=2.3962, f_low_code4_hz=2.7242, f_low_code5_hz=3.0757, f_low_code6_hz=3.4112, f_low_code7_hz=3.7465, leg_vds_v=0.4724
trim ff_cold_high: f_low_hz=3.2349, f_low_untrimmed_hz=3.2349, code=4, f_low_code0_hz=1.5059, f_low_code1_hz=1.9685, f_low_code2_hz=2.4081, f_low_code3_hz=2.8401, f_low_code4_hz=3.2349, f_low_code5_hz=3.6416, f_low_code6_hz=4.033, f_low_code7_hz=4.4201, leg_vds_v=0.64305
trim ff_cold_high_rc_low: f_low_hz=3.2652, f_low_untrimmed_hz=3.7166, code=3, f_low_code0_hz=1.7431, f_low_code1_hz=2.2723, f_low_code2_hz=2.7744, f_low_code3_hz=3.2652, f_low_code4_hz=3.7166, f_low_code5_hz=4.1764, f_low_code6_hz=4.619, f_low_code7_hz=5.0552, leg_vds_v=0.6352
trim ff_cold_high_rc_high: f_low_hz=3.2518, f_low_untrimmed_hz=2.8836, code=5, f_low_code0_hz=1.3351, f_low_code1_hz=1.7485, f_low_code2_hz=2.1429, f_low_code3_hz=2.5305, f_low_code4_hz=2.8836, f_low_code5_hz=3.2518, f_low_code6_hz=3.6042, f_low_code7_hz=3.9546, leg_vds_v=0.64936
trim ff_hot_low: f_low_hz=3.1771, f_low_untrimmed_hz=3.1771, code=4, f_low_code0_hz=1.4997, f_low_code1_hz=1.9535, f_low_code2_hz=2.3813, f_low_code3_hz=2.8025, f_low_code4_hz=3.1771, f_low_code5_hz=3.5733, f_low_code6_hz=3.9501, f_low_code7_hz=4.3252, leg_vds_v=0.59885
trim ff_hot_low_rc_low: f_low_hz=3.2029, f_low_untrimmed_hz=3.6294, code=3, f_low_code0_hz=1.725, f_low_code1_hz=2.2413, f_low_code2_hz=2.727, f_low_code3_hz=3.2029, f_low_code4_hz=3.6294, f_low_code5_hz=4.0754, f_low_code6_hz=4.4994, f_low_code7_hz=4.9197, leg_vds_v=0.59038
trim ff_hot_low_rc_high: f_low_hz=3.2053, f_low_untrimmed_hz=2.8463, code=5, f_low_code0_hz=1.3368, f_low_code1_hz=1.744, f_low_code2_hz=2.1295, f_low_code3_hz=2.5092, f_low_code4_hz=2.8463, f_low_code5_hz=3.2053, f_low_code6_hz=3.5476, f_low_code7_hz=3.8886, leg_vds_v=0.60566
trim ff_hot_high: f_low_hz=3.317, f_low_untrimmed_hz=3.317, code=4, f_low_code0_hz=1.5673, f_low_code1_hz=2.038, f_low_code2_hz=2.4838, f_low_code3_hz=2.9198, f_low_code4_hz=3.317, f_low_code5_hz=3.727, f_low_code6_hz=4.1183, f_low_code7_hz=4.5055, leg_vds_v=0.77619
trim ff_hot_high_rc_high: f_low_hz=3.346, f_low_untrimmed_hz=2.9748, code=5, f_low_code0_hz=1.3981, f_low_code1_hz=1.821, f_low_code2_hz=2.2232, f_low_code3_hz=2.617, f_low_code4_hz=2.9748, f_low_code5_hz=3.346, f_low_code6_hz=3.702, f_low_code7_hz=4.0545, leg_vds_v=0.783
trim sf_cold_low: f_low_hz=3.1046, f_low_untrimmed_hz=3.1046, code=4, f_low_code0_hz=1.4174, f_low_code1_hz=1.8709, f_low_code2_hz=2.3004, f_low_code3_hz=2.7318, f_low_code4_hz=3.1046, f_low_code5_hz=3.5177, f_low_code6_hz=3.9112, f_low_code7_hz=4.3081, leg_vds_v=0.2482
trim sf_cold_low_rc_low: f_low_hz=3.1594, f_low_untrimmed_hz=3.59, code=3, f_low_code0_hz=1.6485, f_low_code1_hz=2.1711, f_low_code2_hz=2.6658, f_low_code3_hz=3.1594, f_low_code4_hz=3.59, f_low_code5_hz=4.0616, f_low_code6_hz=4.51, f_low_code7_hz=4.9613, leg_vds_v=0.24049
trim sf_cold_low_rc_high: f_low_hz=3.1243, f_low_untrimmed_hz=2.7534, code=5, f_low_code0_hz=1.2517, f_low_code1_hz=1.6548, f_low_code2_hz=2.038, f_low_code3_hz=2.423, f_low_code4_hz=2.7534, f_low_code5_hz=3.1243, f_low_code6_hz=3.4762, f_low_code7_hz=3.8334, leg_vds_v=0.25439
trim sf_cold_high: f_low_hz=3.2961, f_low_untrimmed_hz=3.2961, code=4, f_low_code0_hz=1.5052, f_low_code1_hz=1.9826, f_low_code2_hz=2.4381, f_low_code3_hz=2.8908, f_low_code4_hz=3.2961, f_low_code5_hz=3.7298, f_low_code6_hz=4.1446, f_low_code7_hz=4.5604, leg_vds_v=0.42511
trim sf_cold_high_rc_low: f_low_hz=3.3394, f_low_untrimmed_hz=3.8058, code=3, f_low_code0_hz=1.7487, f_low_code1_hz=2.2978, f_low_code2_hz=2.8213, f_low_code3_hz=3.3394, f_low_code4_hz=3.8058, f_low_code5_hz=4.3001, f_low_code6_hz=4.7723, f_low_code7_hz=5.2442, leg_vds_v=0.41741
trim sf_cold_high_rc_high: f_low_hz=3.3161, f_low_untrimmed_hz=2.9279, code=5, f_low_code0_hz=1.331, f_low_code1_hz=1.756, f_low_code2_hz=2.162, f_low_code3_hz=2.5675, f_low_code4_hz=2.9279, f_low_code5_hz=3.3161, f_low_code6_hz=3.6897, f_low_code7_hz=4.0642, leg_vds_v=0.4313
trim sf_hot_low: f_low_hz=3.2293, f_low_untrimmed_hz=3.2293, code=4, f_low_code0_hz=1.4901, f_low_code1_hz=1.9585, f_low_code2_hz=2.4011, f_low_code3_hz=2.8432, f_low_code4_hz=3.2293, f_low_code5_hz=3.6488, f_low_code6_hz=4.0495, f_low_code7_hz=4.4509, leg_vds_v=0.38051
trim sf_hot_low_rc_low: f_low_hz=3.2649, f_low_untrimmed_hz=3.7079, code=3, f_low_code0_hz=1.7215, f_low_code1_hz=2.2571, f_low_code2_hz=2.7626, f_low_code3_hz=3.2649, f_low_code4_hz=3.7079, f_low_code5_hz=4.1825, f_low_code6_hz=4.6354, f_low_code7_hz=5.088, leg_vds_v=0.37218
trim sf_hot_low_rc_high: f_low_hz=3.2604, f_low_untrimmed_hz=2.8807, code=5, f_low_code0_hz=1.3233, f_low_code1_hz=1.7424, f_low_code2_hz=2.1399, f_low_code3_hz=2.5367, f_low_code4_hz=2.8807, f_low_code5_hz=3.2604, f_low_code6_hz=3.6209, f_low_code7_hz=3.9841, leg_vds_v=0.38721
trim sf_hot_high: f_low_hz=3.3809, f_low_untrimmed_hz=3.3809, code=4, f_low_code0_hz=1.5609, f_low_code1_hz=2.048, f_low_code2_hz=2.5103, f_low_code3_hz=2.9694, f_low_code4_hz=3.3809, f_low_code5_hz=3.8156, f_low_code6_hz=4.2328, f_low_code7_hz=4.6488, leg_vds_v=0.55782
trim sf_hot_high_rc_low: f_low_hz=3.406, f_low_untrimmed_hz=3.8773, code=3, f_low_code0_hz=1.8015, f_low_code1_hz=2.3577, f_low_code2_hz=2.8849, f_low_code3_hz=3.406, f_low_code4_hz=3.8773, f_low_code5_hz=4.3681, f_low_code6_hz=4.8396, f_low_code7_hz=5.3076, leg_vds_v=0.5495
trim sf_hot_high_rc_high: f_low_hz=3.0189, f_low_untrimmed_hz=3.0189, code=4, f_low_code0_hz=1.3874, f_low_code1_hz=1.8235, f_low_code2_hz=2.2392, f_low_code3_hz=2.6516, f_low_code4_hz=3.0189, f_low_code5_hz=3.4129, f_low_code6_hz=3.7888, f_low_code7_hz=4.1652, leg_vds_v=0.56452
trim fs_cold_low: f_low_hz=3.0379, f_low_untrimmed_hz=3.0379, code=4, f_low_code0_hz=1.4224, f_low_code1_hz=1.858, f_low_code2_hz=2.2698, f_low_code3_hz=2.6751, f_low_code4_hz=3.0379, f_low_code5_hz=3.4199, f_low_code6_hz=3.7839, f_low_code7_hz=4.146, leg_vds_v=0.52476
trim fs_cold_low_rc_low: f_low_hz=3.0771, f_low_untrimmed_hz=3.492, code=3, f_low_code0_hz=1.6475, f_low_code1_hz=2.1462, f_low_code2_hz=2.6161, f_low_code3_hz=3.0771, f_low_code4_hz=3.492, f_low_code5_hz=3.9241, f_low_code6_hz=4.3358, f_low_code7_hz=4.7441, leg_vds_v=0.51683
trim fs_cold_low_rc_high: f_low_hz=3.0518, f_low_untrimmed_hz=2.7078, code=5, f_low_code0_hz=1.2598, f_low_code1_hz=1.6492, f_low_code2_hz=2.0184, f_low_code3_hz=2.3823, f_low_code4_hz=2.7078, f_low_code5_hz=3.0518, f_low_code6_hz=3.3811, f_low_code7_hz=3.7087, leg_vds_v=0.53115
trim fs_cold_high: f_low_hz=3.209, f_low_untrimmed_hz=3.209, code=4, f_low_code0_hz=1.5043, f_low_code1_hz=1.961, f_low_code2_hz=2.3944, f_low_code3_hz=2.8185, f_low_code4_hz=3.209, f_low_code5_hz=3.6068, f_low_code6_hz=3.9888, f_low_code7_hz=4.3658, leg_vds_v=0.70174
trim fs_cold_high_rc_low: f_low_hz=3.2371, f_low_untrimmed_hz=3.6828, code=3, f_low_code0_hz=1.74, f_low_code1_hz=2.2618, f_low_code2_hz=2.7557, f_low_code3_hz=3.2371, f_low_code4_hz=3.6828, f_low_code5_hz=4.1322, f_low_code6_hz=4.5632, f_low_code7_hz=4.9878, leg_vds_v=0.69382
trim fs_cold_high_rc_high: f_low_hz=3.2235, f_low_untrimmed_hz=2.8634, code=5, f_low_code0_hz=1.3344, f_low_code1_hz=1.7428, f_low_code2_hz=2.1323, f_low_code3_hz=2.5129, f_low_code4_hz=2.8634, f_low_code5_hz=3.2235, f_low_code6_hz=3.5691, f_low_code7_hz=3.911, leg_vds_v=0.70811
trim fs_hot_low: f_low_hz=3.1745, f_low_untrimmed_hz=3.1745, code=4, f_low_code0_hz=1.5336, f_low_code1_hz=1.9753, f_low_code2_hz=2.3939, f_low_code3_hz=2.8056, f_low_code4_hz=3.1745, f_low_code5_hz=3.5614, f_low_code6_hz=3.9296, f_low_code7_hz=4.2949, leg_vds_v=0.65737
trim fs_hot_low_rc_low: f_low_hz=3.1984, f_low_untrimmed_hz=3.6187, code=3, f_low_code0_hz=1.754, f_low_code1_hz=2.2579, f_low_code2_hz=2.7335, f_low_code3_hz=3.1984, f_low_code4_hz=3.6187, f_low_code5_hz=4.0533, f_low_code6_hz=4.4672, f_low_code7_hz=4.8758, leg_vds_v=0.64885
trim fs_hot_low_rc_high: f_low_hz=3.2004, f_low_untrimmed_hz=2.85, code=5, f_low_code0_hz=1.3745, f_low_code1_hz=1.7705, f_low_code2_hz=2.147, f_low_code3_hz=2.518, f_low_code4_hz=2.85, f_low_code5_hz=3.2004, f_low_code6_hz=3.5349, f_low_code7_hz=3.8672, leg_vds_v=0.6642
trim fs_hot_high: f_low_hz=3.3107, f_low_untrimmed_hz=3.3107, code=4, f_low_code0_hz=1.5988, f_low_code1_hz=2.0577, f_low_code2_hz=2.4937, f_low_code3_hz=2.9198, f_low_code4_hz=3.3107, f_low_code5_hz=3.7105, f_low_code6_hz=4.093, f_low_code7_hz=4.4697, leg_vds_v=0.83472
trim fs_hot_high_rc_low: f_low_hz=3.3253, f_low_untrimmed_hz=3.7702, code=3, f_low_code0_hz=1.8277, f_low_code1_hz=2.3502, f_low_code2_hz=2.8452, f_low_code3_hz=3.3253, f_low_code4_hz=3.7702, f_low_code5_hz=4.2185, f_low_code6_hz=4.6478, f_low_code7_hz=5.0688, leg_vds_v=0.82621
trim fs_hot_high_rc_high: f_low_hz=3.3373, f_low_untrimmed_hz=2.9752, code=5, f_low_code0_hz=1.4338, f_low_code1_hz=1.8454, f_low_code2_hz=2.2382, f_low_code3_hz=2.6227, f_low_code4_hz=2.9752, f_low_code5_hz=3.3373, f_low_code6_hz=3.6851, f_low_code7_hz=4.0283, leg_vds_v=0.84155
row f_low, met: 3.01887 Hz (at least 1, at most 10) at sf_hot_high_rc_high; 63 values from 3.0189 to 3.406
row f_low_untrimmed, measured: 3.21542 Hz (no limit) at tt; 63 values from 2.7078 to 3.8773
row trim_legs, met: 0.240494 V (at least 0.1) at sf_cold_low_rc_low; 63 values from 0.24049 to 0.84155
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.trim/spec
```

## stability

```
$ signoff sim sweeps/crossings.toml stability
stability tt: loop_low=43.962, crossover=15468, crossover_phase=-94.43, phase_margin_deg=85.57
stability ss_cold: loop_low=43.32, crossover=11912, crossover_phase=-93.63, phase_margin_deg=86.37
stability ff_hot: loop_low=44.485, crossover=20468, crossover_phase=-95.506, phase_margin_deg=84.494
stability sf: loop_low=43.954, crossover=15598, crossover_phase=-94.445, phase_margin_deg=85.555
stability fs: loop_low=43.717, crossover=15288, crossover_phase=-94.395, phase_margin_deg=85.605
stability tt_cold_low: loop_low=43.268, crossover=14529, crossover_phase=-94.126, phase_margin_deg=85.874
stability tt_cold_low_rc_low: loop_low=43.175, crossover=18438, crossover_phase=-94.782, phase_margin_deg=85.218
stability tt_cold_low_rc_high: loop_low=43.335, crossover=11792, crossover_phase=-93.602, phase_margin_deg=86.398
stability tt_cold_high: loop_low=43.885, crossover=15422, crossover_phase=-94.285, phase_margin_deg=85.715
stability tt_cold_high_rc_low: loop_low=43.797, crossover=19579, crossover_phase=-94.969, phase_margin_deg=85.031
stability tt_cold_high_rc_high: loop_low=43.949, crossover=12511, crossover_phase=-93.74, phase_margin_deg=86.26
stability tt_hot_low: loop_low=43.826, crossover=15677, crossover_phase=-94.666, phase_margin_deg=85.334
stability tt_hot_low_rc_low: loop_low=43.617, crossover=19774, crossover_phase=-95.377, phase_margin_deg=84.623
stability tt_hot_low_rc_high: loop_low=43.972, crossover=12780, crossover_phase=-94.093, phase_margin_deg=85.907
stability tt_hot_high: loop_low=44.685, crossover=16457, crossover_phase=-94.828, phase_margin_deg=85.172
stability tt_hot_high_rc_low: loop_low=44.52, crossover=20771, crossover_phase=-95.57, phase_margin_deg=84.43
stability tt_hot_high_rc_high: loop_low=44.802, crossover=13405, crossover_phase=-94.23, phase_margin_deg=85.77
stability ss_cold_low: loop_low=43.242, crossover=14679, crossover_phase=-94.158, phase_margin_deg=85.842
stability ss_cold_low_rc_low: loop_low=43.139, crossover=18630, crossover_phase=-94.819, phase_margin_deg=85.181
stability ss_cold_high: loop_low=43.812, crossover=15604, crossover_phase=-94.32, phase_margin_deg=85.68
stability ss_cold_high_rc_low: loop_low=43.709, crossover=19815, crossover_phase=-95.01, phase_margin_deg=84.99
stability ss_cold_high_rc_high: loop_low=43.889, crossover=12657, crossover_phase=-93.77, phase_margin_deg=86.23
stability ss_hot_low: loop_low=43.994, crossover=15865, crossover_phase=-94.716, phase_margin_deg=85.284
stability ss_hot_low_rc_low: loop_low=43.804, crossover=20030, crossover_phase=-95.44, phase_margin_deg=84.56
stability ss_hot_low_rc_high: loop_low=44.129, crossover=12930, crossover_phase=-94.136, phase_margin_deg=85.864
stability ss_hot_high: loop_low=44.677, crossover=16669, crossover_phase=-94.874, phase_margin_deg=85.126
stability ss_hot_high_rc_low: loop_low=44.509, crossover=21054, crossover_phase=-95.627, phase_margin_deg=84.373
stability ss_hot_high_rc_high: loop_low=44.797, crossover=13574, crossover_phase=-94.27, phase_margin_deg=85.73
stability ff_cold_low: loop_low=43.256, crossover=14365, crossover_phase=-94.09, phase_margin_deg=85.91
stability ff_cold_low_rc_low: loop_low=43.166, crossover=18222, crossover_phase=-94.738, phase_margin_deg=85.262
stability ff_cold_low_rc_high: loop_low=43.317, crossover=11664, crossover_phase=-93.571, phase_margin_deg=86.429
stability ff_cold_high: loop_low=43.956, crossover=15233, crossover_phase=-94.248, phase_margin_deg=85.752
stability ff_cold_high_rc_low: loop_low=43.878, crossover=19328, crossover_phase=-94.924, phase_margin_deg=85.076
stability ff_cold_high_rc_high: loop_low=44.009, crossover=12364, crossover_phase=-93.709, phase_margin_deg=86.291
stability ff_hot_low: loop_low=43.45, crossover=15474, crossover_phase=-94.603, phase_margin_deg=85.397
stability ff_hot_low_rc_low: loop_low=43.189, crossover=19496, crossover_phase=-95.299, phase_margin_deg=84.701
stability ff_hot_low_rc_high: loop_low=43.626, crossover=12615, crossover_phase=-94.037, phase_margin_deg=85.963
stability ff_hot_high: loop_low=44.655, crossover=16235, crossover_phase=-94.777, phase_margin_deg=85.223
stability ff_hot_high_rc_high: loop_low=44.772, crossover=13231, crossover_phase=-94.188, phase_margin_deg=85.812
stability sf_cold_low: loop_low=43.254, crossover=14581, crossover_phase=-94.126, phase_margin_deg=85.874
stability sf_cold_low_rc_low: loop_low=43.142, crossover=18493, crossover_phase=-94.776, phase_margin_deg=85.224
stability sf_cold_low_rc_high: loop_low=43.339, crossover=11840, crossover_phase=-93.605, phase_margin_deg=86.395
stability sf_cold_high: loop_low=43.79, crossover=15530, crossover_phase=-94.289, phase_margin_deg=85.711
stability sf_cold_high_rc_low: loop_low=43.677, crossover=19715, crossover_phase=-94.971, phase_margin_deg=85.029
stability sf_cold_high_rc_high: loop_low=43.876, crossover=12601, crossover_phase=-93.746, phase_margin_deg=86.254
stability sf_hot_low: loop_low=44.13, crossover=15803, crossover_phase=-94.693, phase_margin_deg=85.307
stability sf_hot_low_rc_low: loop_low=43.954, crossover=19949, crossover_phase=-95.41, phase_margin_deg=84.59
stability sf_hot_low_rc_high: loop_low=44.257, crossover=12880, crossover_phase=-94.117, phase_margin_deg=85.883
stability sf_hot_high: loop_low=44.692, crossover=16618, crossover_phase=-94.848, phase_margin_deg=85.152
stability sf_hot_high_rc_low: loop_low=44.524, crossover=20992, crossover_phase=-95.595, phase_margin_deg=84.404
stability sf_hot_high_rc_high: loop_low=44.814, crossover=13532, crossover_phase=-94.248, phase_margin_deg=85.752
stability fs_cold_low: loop_low=42.963, crossover=14418, crossover_phase=-94.103, phase_margin_deg=85.897
stability fs_cold_low_rc_low: loop_low=42.842, crossover=18286, crossover_phase=-94.755, phase_margin_deg=85.245
stability fs_cold_low_rc_high: loop_low=43.042, crossover=11706, crossover_phase=-93.581, phase_margin_deg=86.419
stability fs_cold_high: loop_low=43.936, crossover=15279, crossover_phase=-94.274, phase_margin_deg=85.726
stability fs_cold_high_rc_low: loop_low=43.857, crossover=19383, crossover_phase=-94.955, phase_margin_deg=85.045
stability fs_cold_high_rc_high: loop_low=43.987, crossover=12400, crossover_phase=-93.729, phase_margin_deg=86.271
stability fs_hot_low: loop_low=41.794, crossover=15471, crossover_phase=-94.534, phase_margin_deg=85.466
stability fs_hot_low_rc_low: loop_low=41.292, crossover=19481, crossover_phase=-95.214, phase_margin_deg=84.786
stability fs_hot_low_rc_high: loop_low=42.129, crossover=12620, crossover_phase=-93.978, phase_margin_deg=86.022
stability fs_hot_high: loop_low=44.394, crossover=16240, crossover_phase=-94.784, phase_margin_deg=85.216
stability fs_hot_high_rc_low: loop_low=44.188, crossover=20466, crossover_phase=-95.513, phase_margin_deg=84.487
stability fs_hot_high_rc_high: loop_low=44.534, crossover=13242, crossover_phase=-94.194, phase_margin_deg=85.806
row stability, met: 84.3727 deg (at least 60) at ss_hot_high_rc_low; 63 values from 84.373 to 86.429
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.stability/spec
```

## startup

```
$ signoff sim sweeps/crossings.toml startup
startup tt: ramp_time=1.7991e-05, ramp_final=1.0331e-06, time_us=9.8004..17.991, zero_time=9.8004e-06, zero_final=1.0332e-06
startup ss_cold: ramp_time=2.4427e-05, ramp_final=8.2213e-07, time_us=15.917..24.427, zero_time=1.5917e-05, zero_final=8.2209e-07
startup ff_hot: ramp_time=1.4452e-05, ramp_final=1.37e-06, time_us=6.6212..14.452, zero_time=6.6212e-06, zero_final=1.3696e-06
startup sf: ramp_time=1.8798e-05, ramp_final=1.0316e-06, time_us=10.523..18.798, zero_time=1.0523e-05, zero_final=1.0316e-06
startup fs: ramp_time=1.7495e-05, ramp_final=1.0347e-06, time_us=9.3531..17.495, zero_time=9.3531e-06, zero_final=1.0347e-06
startup tt_cold_low: ramp_time=2.2276e-05, ramp_final=9.363e-07, time_us=13.76..22.276, zero_time=1.376e-05, zero_final=9.3632e-07
startup tt_cold_low_rc_low: ramp_time=2.1628e-05, ramp_final=1.1088e-06, time_us=13.109..21.628, zero_time=1.3109e-05, zero_final=1.1088e-06
startup tt_cold_low_rc_high: ramp_time=2.2825e-05, ramp_final=8.1681e-07, time_us=14.314..22.825, zero_time=1.4314e-05, zero_final=8.1678e-07
startup tt_cold_high: ramp_time=1.5756e-05, ramp_final=9.8509e-07, time_us=7.6909..15.756, zero_time=7.691e-06, zero_final=9.8496e-07
startup tt_cold_high_rc_low: ramp_time=1.5625e-05, ramp_final=1.1656e-06, time_us=7.547..15.625, zero_time=7.547e-06, zero_final=1.1657e-06
startup tt_cold_high_rc_high: ramp_time=1.5694e-05, ramp_final=8.5928e-07, time_us=7.6401..15.694, zero_time=7.6401e-06, zero_final=8.5944e-07
startup tt_hot_low: ramp_time=1.9996e-05, ramp_final=1.1215e-06, time_us=11.703..19.996, zero_time=1.1703e-05, zero_final=1.1215e-06
startup tt_hot_low_rc_low: ramp_time=1.9446e-05, ramp_final=1.3256e-06, time_us=11.147..19.445, zero_time=1.1147e-05, zero_final=1.3256e-06
startup tt_hot_low_rc_high: ramp_time=2.0466e-05, ramp_final=9.7973e-07, time_us=12.181..20.466, zero_time=1.2181e-05, zero_final=9.7975e-07
startup tt_hot_high: ramp_time=1.532e-05, ramp_final=1.1672e-06, time_us=7.4551..15.319, zero_time=7.4551e-06, zero_final=1.1674e-06
startup tt_hot_high_rc_low: ramp_time=1.5083e-05, ramp_final=1.3791e-06, time_us=7.2102..15.083, zero_time=7.2102e-06, zero_final=1.3793e-06
startup tt_hot_high_rc_high: ramp_time=1.5453e-05, ramp_final=1.0199e-06, time_us=7.5938..15.453, zero_time=7.5938e-06, zero_final=1.0201e-06
startup ss_cold_low: ramp_time=2.3812e-05, ramp_final=9.4267e-07, time_us=15.3..23.812, zero_time=1.53e-05, zero_final=9.4281e-07
startup ss_cold_low_rc_low: ramp_time=2.3098e-05, ramp_final=1.1166e-06, time_us=14.583..23.098, zero_time=1.4583e-05, zero_final=1.117e-06
startup ss_cold_high: ramp_time=1.6696e-05, ramp_final=9.9157e-07, time_us=8.5904..16.696, zero_time=8.5904e-06, zero_final=9.9185e-07
startup ss_cold_high_rc_low: ramp_time=1.6442e-05, ramp_final=1.1739e-06, time_us=8.3262..16.442, zero_time=8.3262e-06, zero_final=1.1742e-06
startup ss_cold_high_rc_high: ramp_time=1.6815e-05, ramp_final=8.6526e-07, time_us=8.7249..16.815, zero_time=8.7249e-06, zero_final=8.6519e-07
startup ss_hot_low: ramp_time=2.1174e-05, ramp_final=1.129e-06, time_us=12.855..21.174, zero_time=1.2855e-05, zero_final=1.129e-06
startup ss_hot_low_rc_low: ramp_time=2.0575e-05, ramp_final=1.3349e-06, time_us=12.251..20.575, zero_time=1.2251e-05, zero_final=1.3349e-06
startup ss_hot_low_rc_high: ramp_time=2.1691e-05, ramp_final=9.8594e-07, time_us=13.377..21.691, zero_time=1.3377e-05, zero_final=9.8594e-07
startup ss_hot_high: ramp_time=1.6108e-05, ramp_final=1.1754e-06, time_us=8.1957..16.108, zero_time=8.1957e-06, zero_final=1.1753e-06
startup ss_hot_high_rc_low: ramp_time=1.5795e-05, ramp_final=1.3893e-06, time_us=7.866..15.795, zero_time=7.866e-06, zero_final=1.3892e-06
startup ss_hot_high_rc_high: ramp_time=1.6334e-05, ramp_final=1.0267e-06, time_us=8.4333..16.334, zero_time=8.4333e-06, zero_final=1.0266e-06
startup ff_cold_low: ramp_time=2.1022e-05, ramp_final=9.3014e-07, time_us=12.509..21.021, zero_time=1.2509e-05, zero_final=9.3018e-07
startup ff_cold_low_rc_low: ramp_time=2.0435e-05, ramp_final=1.1009e-06, time_us=11.919..20.435, zero_time=1.1919e-05, zero_final=1.1009e-06
startup ff_cold_low_rc_high: ramp_time=2.1511e-05, ramp_final=8.1165e-07, time_us=13.003..21.511, zero_time=1.3003e-05, zero_final=8.1167e-07
startup ff_cold_high: ramp_time=1.4836e-05, ramp_final=9.7867e-07, time_us=6.8053..14.836, zero_time=6.8053e-06, zero_final=9.7818e-07
startup ff_cold_high_rc_low: ramp_time=1.4869e-05, ramp_final=1.1569e-06, time_us=6.8293..14.869, zero_time=6.8292e-06, zero_final=1.1572e-06
startup ff_cold_high_rc_high: ramp_time=1.4479e-05, ramp_final=8.5426e-07, time_us=6.4589..14.479, zero_time=6.4589e-06, zero_final=8.5388e-07
startup ff_hot_low: ramp_time=1.9005e-05, ramp_final=1.1142e-06, time_us=10.761..19.005, zero_time=1.0761e-05, zero_final=1.1142e-06
startup ff_hot_low_rc_low: ramp_time=1.85e-05, ramp_final=1.3164e-06, time_us=10.252..18.5, zero_time=1.0253e-05, zero_final=1.3164e-06
startup ff_hot_low_rc_high: ramp_time=1.9427e-05, ramp_final=9.7367e-07, time_us=11.19..19.427, zero_time=1.119e-05, zero_final=9.7367e-07
startup ff_hot_high: ramp_time=1.4597e-05, ramp_final=1.1599e-06, time_us=6.7652..14.597, zero_time=6.7652e-06, zero_final=1.1597e-06
startup ff_hot_high_rc_high: ramp_time=1.4615e-05, ramp_final=1.0139e-06, time_us=6.7885..14.615, zero_time=6.7885e-06, zero_final=1.0136e-06
startup sf_cold_low: ramp_time=2.3345e-05, ramp_final=9.3439e-07, time_us=14.735..23.345, zero_time=1.4735e-05, zero_final=9.3452e-07
startup sf_cold_low_rc_low: ramp_time=2.2638e-05, ramp_final=1.1056e-06, time_us=14.024..22.638, zero_time=1.4024e-05, zero_final=1.1059e-06
startup sf_cold_low_rc_high: ramp_time=2.3953e-05, ramp_final=8.1516e-07, time_us=15.346..23.953, zero_time=1.5346e-05, zero_final=8.1522e-07
startup sf_cold_high: ramp_time=1.6467e-05, ramp_final=9.8356e-07, time_us=8.3447..16.467, zero_time=8.3447e-06, zero_final=9.8362e-07
startup sf_cold_high_rc_low: ramp_time=1.6246e-05, ramp_final=1.1641e-06, time_us=8.11..16.246, zero_time=8.11e-06, zero_final=1.1638e-06
startup sf_cold_high_rc_high: ramp_time=1.6542e-05, ramp_final=8.5837e-07, time_us=8.43..16.541, zero_time=8.43e-06, zero_final=8.5831e-07
startup sf_hot_low: ramp_time=2.1058e-05, ramp_final=1.1198e-06, time_us=12.668..21.058, zero_time=1.2668e-05, zero_final=1.1198e-06
startup sf_hot_low_rc_low: ramp_time=2.0452e-05, ramp_final=1.3234e-06, time_us=12.058..20.452, zero_time=1.2058e-05, zero_final=1.3234e-06
startup sf_hot_low_rc_high: ramp_time=2.1579e-05, ramp_final=9.7828e-07, time_us=13.194..21.579, zero_time=1.3194e-05, zero_final=9.7828e-07
startup sf_hot_high: ramp_time=1.5975e-05, ramp_final=1.166e-06, time_us=8.0407..15.975, zero_time=8.0407e-06, zero_final=1.166e-06
startup sf_hot_high_rc_low: ramp_time=1.5679e-05, ramp_final=1.3778e-06, time_us=7.7295..15.679, zero_time=7.7295e-06, zero_final=1.3776e-06
startup sf_hot_high_rc_high: ramp_time=1.6178e-05, ramp_final=1.0188e-06, time_us=8.2574..16.178, zero_time=8.2574e-06, zero_final=1.0189e-06
startup fs_cold_low: ramp_time=2.1822e-05, ramp_final=9.382e-07, time_us=13.375..21.822, zero_time=1.3375e-05, zero_final=9.3819e-07
startup fs_cold_low_rc_low: ramp_time=2.1202e-05, ramp_final=1.1108e-06, time_us=12.75..21.202, zero_time=1.275e-05, zero_final=1.1109e-06
startup fs_cold_low_rc_high: ramp_time=2.2347e-05, ramp_final=8.1837e-07, time_us=13.905..22.347, zero_time=1.3905e-05, zero_final=8.1836e-07
startup fs_cold_high: ramp_time=1.5294e-05, ramp_final=9.8621e-07, time_us=7.2502..15.294, zero_time=7.2502e-06, zero_final=9.8635e-07
startup fs_cold_high_rc_low: ramp_time=1.5235e-05, ramp_final=1.1678e-06, time_us=7.177..15.235, zero_time=7.177e-06, zero_final=1.1673e-06
startup fs_cold_high_rc_high: ramp_time=1.5112e-05, ramp_final=8.604e-07, time_us=7.079..15.111, zero_time=7.079e-06, zero_final=8.6066e-07
startup fs_hot_low: ramp_time=1.9368e-05, ramp_final=1.1232e-06, time_us=11.16..19.369, zero_time=1.116e-05, zero_final=1.1232e-06
startup fs_hot_low_rc_low: ramp_time=1.8856e-05, ramp_final=1.3277e-06, time_us=10.652..18.856, zero_time=1.0652e-05, zero_final=1.3277e-06
startup fs_hot_low_rc_high: ramp_time=1.9802e-05, ramp_final=9.8118e-07, time_us=11.596..19.802, zero_time=1.1596e-05, zero_final=9.8123e-07
startup fs_hot_high: ramp_time=1.4846e-05, ramp_final=1.1686e-06, time_us=7.0132..14.845, zero_time=7.0132e-06, zero_final=1.1688e-06
startup fs_hot_high_rc_low: ramp_time=1.4665e-05, ramp_final=1.3808e-06, time_us=6.8287..14.665, zero_time=6.8287e-06, zero_final=1.381e-06
startup fs_hot_high_rc_high: ramp_time=1.4913e-05, ramp_final=1.021e-06, time_us=7.0796..14.913, zero_time=7.0796e-06, zero_final=1.0212e-06
row startup, met: 24.4272 us (at most 100) at ss_cold; 126 values from 6.4589 to 24.427
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.startup/spec
```

## ac

```
$ signoff sim sweeps/crossings.toml ac
ac tt: gain_db=39.907, f_high_hz=17260
ac ss_cold: gain_db=39.894, f_high_hz=13009
ac ff_hot: gain_db=39.913, f_high_hz=23091
ac sf: gain_db=39.907, f_high_hz=17251
ac fs: gain_db=39.904, f_high_hz=16899
ac tt_cold_low: gain_db=39.9, f_high_hz=15990
ac tt_cold_low_rc_low: gain_db=39.903, f_high_hz=20538
ac tt_cold_low_rc_high: gain_db=39.894, f_high_hz=12870
ac tt_cold_high: gain_db=39.906, f_high_hz=17003
ac tt_cold_high_rc_low: gain_db=39.908, f_high_hz=21866
ac tt_cold_high_rc_high: gain_db=39.901, f_high_hz=13670
ac tt_hot_low: gain_db=39.907, f_high_hz=17617
ac tt_hot_low_rc_low: gain_db=39.907, f_high_hz=22395
ac tt_hot_low_rc_high: gain_db=39.901, f_high_hz=14059
ac tt_hot_high: gain_db=39.912, f_high_hz=18319
ac tt_hot_high_rc_low: gain_db=39.913, f_high_hz=23556
ac tt_hot_high_rc_high: gain_db=39.908, f_high_hz=14764
ac ss_cold_low: gain_db=39.9, f_high_hz=16165
ac ss_cold_low_rc_low: gain_db=39.903, f_high_hz=20771
ac ss_cold_high: gain_db=39.906, f_high_hz=17217
ac ss_cold_high_rc_low: gain_db=39.908, f_high_hz=22154
ac ss_cold_high_rc_high: gain_db=39.901, f_high_hz=13838
ac ss_hot_low: gain_db=39.907, f_high_hz=17748
ac ss_hot_low_rc_low: gain_db=39.908, f_high_hz=22650
ac ss_hot_low_rc_high: gain_db=39.903, f_high_hz=14380
ac ss_hot_high: gain_db=39.913, f_high_hz=18574
ac ss_hot_high_rc_low: gain_db=39.913, f_high_hz=23860
ac ss_hot_high_rc_high: gain_db=39.91, f_high_hz=15091
ac ff_cold_low: gain_db=39.9, f_high_hz=15801
ac ff_cold_low_rc_low: gain_db=39.902, f_high_hz=20281
ac ff_cold_low_rc_high: gain_db=39.893, f_high_hz=12723
ac ff_cold_high: gain_db=39.906, f_high_hz=16782
ac ff_cold_high_rc_low: gain_db=39.909, f_high_hz=21563
ac ff_cold_high_rc_high: gain_db=39.901, f_high_hz=13499
ac ff_hot_low: gain_db=39.903, f_high_hz=17182
ac ff_hot_low_rc_low: gain_db=39.904, f_high_hz=21950
ac ff_hot_low_rc_high: gain_db=39.899, f_high_hz=13875
ac ff_hot_high: gain_db=39.912, f_high_hz=18055
ac ff_hot_high_rc_high: gain_db=39.908, f_high_hz=14562
ac sf_cold_low: gain_db=39.9, f_high_hz=16047
ac sf_cold_low_rc_low: gain_db=39.903, f_high_hz=20598
ac sf_cold_low_rc_high: gain_db=39.894, f_high_hz=12924
ac sf_cold_high: gain_db=39.906, f_high_hz=17190
ac sf_cold_high_rc_low: gain_db=39.908, f_high_hz=22312
ac sf_cold_high_rc_high: gain_db=39.901, f_high_hz=13773
ac sf_hot_low: gain_db=39.909, f_high_hz=17566
ac sf_hot_low_rc_low: gain_db=39.909, f_high_hz=22490
ac sf_hot_low_rc_high: gain_db=39.904, f_high_hz=14165
ac sf_hot_high: gain_db=39.913, f_high_hz=18506
ac sf_hot_high_rc_low: gain_db=39.914, f_high_hz=23727
ac sf_hot_high_rc_high: gain_db=39.909, f_high_hz=14905
ac fs_cold_low: gain_db=39.898, f_high_hz=15871
ac fs_cold_low_rc_low: gain_db=39.9, f_high_hz=20371
ac fs_cold_low_rc_high: gain_db=39.891, f_high_hz=12777
ac fs_cold_high: gain_db=39.906, f_high_hz=16841
ac fs_cold_high_rc_low: gain_db=39.908, f_high_hz=21639
ac fs_cold_high_rc_high: gain_db=39.9, f_high_hz=13545
ac fs_hot_low: gain_db=39.89, f_high_hz=17218
ac fs_hot_low_rc_low: gain_db=39.888, f_high_hz=21980
ac fs_hot_low_rc_high: gain_db=39.887, f_high_hz=13902
ac fs_hot_high: gain_db=39.91, f_high_hz=18071
ac fs_hot_high_rc_low: gain_db=39.911, f_high_hz=23105
ac fs_hot_high_rc_high: gain_db=39.906, f_high_hz=14581
row gain_1k, met: 39.88713 dB (at least 39.3, at most 40.7) at fs_hot_low_rc_high; 63 values from 39.887 to 39.914
row f_high, met: 12722.57 Hz (at least 7500) at ff_cold_low_rc_high; 63 values from 12723 to 23860
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.ac/spec
```

## noise

```
$ signoff sim sweeps/crossings.toml noise
noise tt: check=98.756, in_uvrms=3.3927, opamp_uvrms=3.2587, clamp_uvrms=0.13491, bias_uvrms=0.53817, divider_uvrms=0.76299, bench_uvrms=0.034527, shares_uvrms=3.3927, opamp_nfet_01v8_uvrms=2.6974, opamp_pfet_01v8_lvt_uvrms=1.8275, opamp_pfet_01v8_uvrms=0.061292, opamp_nfet_01v8_thermal_uvrms=2.3048, opamp_nfet_01v8_flicker_uvrms=1.4014, supply_ua=20.711, nef=7.0117
noise ss_cold: check=98.472, in_uvrms=3.5572, opamp_uvrms=3.4136, clamp_uvrms=0.11692, bias_uvrms=0.62834, divider_uvrms=0.76927, bench_uvrms=0.032976, shares_uvrms=3.5572, opamp_nfet_01v8_uvrms=2.8854, opamp_pfet_01v8_lvt_uvrms=1.8227, opamp_pfet_01v8_uvrms=0.069016, opamp_nfet_01v8_thermal_uvrms=2.4672, opamp_nfet_01v8_flicker_uvrms=1.4961, supply_ua=16.394, nef=7.1873
noise ff_hot: check=98.907, in_uvrms=3.2998, opamp_uvrms=3.1693, clamp_uvrms=0.16024, bias_uvrms=0.48205, divider_uvrms=0.76482, bench_uvrms=0.03689, shares_uvrms=3.2998, opamp_nfet_01v8_uvrms=2.5493, opamp_pfet_01v8_lvt_uvrms=1.8821, opamp_pfet_01v8_uvrms=0.056016, opamp_nfet_01v8_thermal_uvrms=2.1839, opamp_nfet_01v8_flicker_uvrms=1.3152, supply_ua=27.572, nef=6.8825
noise sf: check=98.758, in_uvrms=3.3711, opamp_uvrms=3.2364, clamp_uvrms=0.13506, bias_uvrms=0.53705, divider_uvrms=0.76295, bench_uvrms=0.034527, shares_uvrms=3.3711, opamp_nfet_01v8_uvrms=2.6869, opamp_pfet_01v8_lvt_uvrms=1.8032, opamp_pfet_01v8_uvrms=0.060668, opamp_nfet_01v8_thermal_uvrms=2.298, opamp_nfet_01v8_flicker_uvrms=1.3923, supply_ua=20.64, nef=6.9552
noise fs: check=98.716, in_uvrms=3.4622, opamp_uvrms=3.3289, clamp_uvrms=0.13463, bias_uvrms=0.55097, divider_uvrms=0.76306, bench_uvrms=0.034529, shares_uvrms=3.4622, opamp_nfet_01v8_uvrms=2.7524, opamp_pfet_01v8_lvt_uvrms=1.8714, opamp_pfet_01v8_uvrms=0.06266, opamp_nfet_01v8_thermal_uvrms=2.3514, opamp_nfet_01v8_flicker_uvrms=1.4307, supply_ua=20.782, nef=7.1676
noise tt_cold_low: check=98.65, in_uvrms=3.3717, opamp_uvrms=3.2411, clamp_uvrms=0.12425, bias_uvrms=0.56925, divider_uvrms=0.72349, bench_uvrms=0.032946, shares_uvrms=3.3717, opamp_nfet_01v8_uvrms=2.7269, opamp_pfet_01v8_lvt_uvrms=1.7506, opamp_pfet_01v8_uvrms=0.061988, opamp_nfet_01v8_thermal_uvrms=2.3056, opamp_nfet_01v8_flicker_uvrms=1.4562, supply_ua=18.685, nef=7.273
noise tt_cold_low_rc_low: check=98.767, in_uvrms=3.1191, opamp_uvrms=3.0006, clamp_uvrms=0.13376, bias_uvrms=0.51046, divider_uvrms=0.66795, bench_uvrms=0.032922, shares_uvrms=3.1191, opamp_nfet_01v8_uvrms=2.5108, opamp_pfet_01v8_lvt_uvrms=1.6421, opamp_pfet_01v8_uvrms=0.053744, opamp_nfet_01v8_thermal_uvrms=2.0898, opamp_nfet_01v8_flicker_uvrms=1.3917, supply_ua=22.107, nef=7.3184
noise tt_cold_low_rc_high: check=98.46, in_uvrms=3.5928, opamp_uvrms=3.4502, clamp_uvrms=0.11704, bias_uvrms=0.62699, divider_uvrms=0.77229, bench_uvrms=0.032978, shares_uvrms=3.5928, opamp_nfet_01v8_uvrms=2.914, opamp_pfet_01v8_lvt_uvrms=1.846, opamp_pfet_01v8_uvrms=0.069868, opamp_nfet_01v8_thermal_uvrms=2.4927, opamp_nfet_01v8_flicker_uvrms=1.5093, supply_ua=16.31, nef=7.2406
noise tt_cold_high: check=98.745, in_uvrms=3.2915, opamp_uvrms=3.165, clamp_uvrms=0.12799, bias_uvrms=0.52506, divider_uvrms=0.72336, bench_uvrms=0.032939, shares_uvrms=3.2915, opamp_nfet_01v8_uvrms=2.658, opamp_pfet_01v8_lvt_uvrms=1.7171, opamp_pfet_01v8_uvrms=0.059561, opamp_nfet_01v8_thermal_uvrms=2.2361, opamp_nfet_01v8_flicker_uvrms=1.437, supply_ua=19.82, nef=7.3124
noise tt_cold_high_rc_low: check=98.844, in_uvrms=3.0464, opamp_uvrms=2.9311, clamp_uvrms=0.13767, bias_uvrms=0.4722, divider_uvrms=0.66788, bench_uvrms=0.032917, shares_uvrms=3.0464, opamp_nfet_01v8_uvrms=2.4476, opamp_pfet_01v8_lvt_uvrms=1.6119, opamp_pfet_01v8_uvrms=0.051761, opamp_nfet_01v8_thermal_uvrms=2.026, opamp_nfet_01v8_flicker_uvrms=1.3733, supply_ua=23.422, nef=7.3572
noise tt_cold_high_rc_high: check=98.579, in_uvrms=3.5059, opamp_uvrms=3.3685, clamp_uvrms=0.1206, bias_uvrms=0.57703, divider_uvrms=0.77212, bench_uvrms=0.032967, shares_uvrms=3.5059, opamp_nfet_01v8_uvrms=2.8403, opamp_pfet_01v8_lvt_uvrms=1.8096, opamp_pfet_01v8_uvrms=0.067016, opamp_nfet_01v8_thermal_uvrms=2.4184, opamp_nfet_01v8_flicker_uvrms=1.4897, supply_ua=17.32, nef=7.281
noise tt_hot_low: check=98.758, in_uvrms=3.5533, opamp_uvrms=3.4074, clamp_uvrms=0.14638, bias_uvrms=0.55841, divider_uvrms=0.82512, bench_uvrms=0.036915, shares_uvrms=3.5533, opamp_nfet_01v8_uvrms=2.7642, opamp_pfet_01v8_lvt_uvrms=1.9915, opamp_pfet_01v8_uvrms=0.064294, opamp_nfet_01v8_thermal_uvrms=2.4066, opamp_nfet_01v8_flicker_uvrms=1.3597, supply_ua=22.427, nef=6.6842
noise tt_hot_low_rc_low: check=98.827, in_uvrms=3.3034, opamp_uvrms=3.1699, clamp_uvrms=0.1567, bias_uvrms=0.50756, divider_uvrms=0.76191, bench_uvrms=0.036893, shares_uvrms=3.3034, opamp_nfet_01v8_uvrms=2.5565, opamp_pfet_01v8_lvt_uvrms=1.8733, opamp_pfet_01v8_uvrms=0.056406, opamp_nfet_01v8_thermal_uvrms=2.1966, opamp_nfet_01v8_flicker_uvrms=1.308, supply_ua=26.489, nef=6.7533
noise tt_hot_low_rc_high: check=98.597, in_uvrms=3.8123, opamp_uvrms=3.6547, clamp_uvrms=0.13834, bias_uvrms=0.61728, divider_uvrms=0.88076, bench_uvrms=0.036947, shares_uvrms=3.8123, opamp_nfet_01v8_uvrms=2.9844, opamp_pfet_01v8_lvt_uvrms=2.1083, opamp_pfet_01v8_uvrms=0.072441, opamp_nfet_01v8_thermal_uvrms=2.6243, opamp_nfet_01v8_flicker_uvrms=1.4211, supply_ua=19.605, nef=6.7051
noise tt_hot_high: check=98.837, in_uvrms=3.5152, opamp_uvrms=3.3723, clamp_uvrms=0.1496, bias_uvrms=0.52946, divider_uvrms=0.82509, bench_uvrms=0.036911, shares_uvrms=3.5152, opamp_nfet_01v8_uvrms=2.7331, opamp_pfet_01v8_lvt_uvrms=1.9744, opamp_pfet_01v8_uvrms=0.062822, opamp_nfet_01v8_thermal_uvrms=2.3719, opamp_nfet_01v8_flicker_uvrms=1.3579, supply_ua=23.501, nef=6.7691
noise tt_hot_high_rc_low: check=98.914, in_uvrms=3.2475, opamp_uvrms=3.1161, clamp_uvrms=0.16034, bias_uvrms=0.47846, divider_uvrms=0.76183, bench_uvrms=0.036889, shares_uvrms=3.2475, opamp_nfet_01v8_uvrms=2.5061, opamp_pfet_01v8_lvt_uvrms=1.8511, opamp_pfet_01v8_uvrms=0.054971, opamp_nfet_01v8_thermal_uvrms=2.1452, opamp_nfet_01v8_flicker_uvrms=1.2956, supply_ua=27.731, nef=6.7931
noise tt_hot_high_rc_high: check=98.703, in_uvrms=3.7428, opamp_uvrms=3.5885, clamp_uvrms=0.14138, bias_uvrms=0.57863, divider_uvrms=0.88063, bench_uvrms=0.036938, shares_uvrms=3.7428, opamp_nfet_01v8_uvrms=2.9231, opamp_pfet_01v8_lvt_uvrms=2.0803, opamp_pfet_01v8_uvrms=0.07025, opamp_nfet_01v8_thermal_uvrms=2.5625, opamp_nfet_01v8_flicker_uvrms=1.4066, supply_ua=20.56, nef=6.7413
noise ss_cold_low: check=98.656, in_uvrms=3.3375, opamp_uvrms=3.2059, clamp_uvrms=0.12418, bias_uvrms=0.57057, divider_uvrms=0.72067, bench_uvrms=0.032945, shares_uvrms=3.3375, opamp_nfet_01v8_uvrms=2.7001, opamp_pfet_01v8_lvt_uvrms=1.7272, opamp_pfet_01v8_uvrms=0.061203, opamp_nfet_01v8_thermal_uvrms=2.2819, opamp_nfet_01v8_flicker_uvrms=1.4434, supply_ua=18.788, nef=7.2189
noise ss_cold_low_rc_low: check=98.769, in_uvrms=3.0861, opamp_uvrms=2.9666, clamp_uvrms=0.13381, bias_uvrms=0.51164, divider_uvrms=0.66535, bench_uvrms=0.032921, shares_uvrms=3.0861, opamp_nfet_01v8_uvrms=2.4854, opamp_pfet_01v8_lvt_uvrms=1.6188, opamp_pfet_01v8_uvrms=0.053013, opamp_nfet_01v8_thermal_uvrms=2.0675, opamp_nfet_01v8_flicker_uvrms=1.3794, supply_ua=22.24, nef=7.2626
noise ss_cold_high: check=98.748, in_uvrms=3.2547, opamp_uvrms=3.1274, clamp_uvrms=0.12801, bias_uvrms=0.52526, divider_uvrms=0.72054, bench_uvrms=0.032938, shares_uvrms=3.2547, opamp_nfet_01v8_uvrms=2.6296, opamp_pfet_01v8_lvt_uvrms=1.6919, opamp_pfet_01v8_uvrms=0.058773, opamp_nfet_01v8_thermal_uvrms=2.2109, opamp_nfet_01v8_flicker_uvrms=1.4237, supply_ua=19.928, nef=7.2504
noise ss_cold_high_rc_low: check=98.842, in_uvrms=3.0108, opamp_uvrms=2.8947, clamp_uvrms=0.13779, bias_uvrms=0.47228, divider_uvrms=0.66528, bench_uvrms=0.032916, shares_uvrms=3.0108, opamp_nfet_01v8_uvrms=2.4205, opamp_pfet_01v8_lvt_uvrms=1.5867, opamp_pfet_01v8_uvrms=0.051027, opamp_nfet_01v8_thermal_uvrms=2.0021, opamp_nfet_01v8_flicker_uvrms=1.3603, supply_ua=23.563, nef=7.2931
noise ss_cold_high_rc_high: check=98.587, in_uvrms=3.468, opamp_uvrms=3.3296, clamp_uvrms=0.1205, bias_uvrms=0.57717, divider_uvrms=0.7691, bench_uvrms=0.032966, shares_uvrms=3.468, opamp_nfet_01v8_uvrms=2.8103, opamp_pfet_01v8_lvt_uvrms=1.7844, opamp_pfet_01v8_uvrms=0.066163, opamp_nfet_01v8_thermal_uvrms=2.3916, opamp_nfet_01v8_flicker_uvrms=1.476, supply_ua=17.406, nef=7.22
noise ss_hot_low: check=98.769, in_uvrms=3.5276, opamp_uvrms=3.3811, clamp_uvrms=0.14632, bias_uvrms=0.5605, divider_uvrms=0.82195, bench_uvrms=0.036914, shares_uvrms=3.5276, opamp_nfet_01v8_uvrms=2.7456, opamp_pfet_01v8_lvt_uvrms=1.9722, opamp_pfet_01v8_uvrms=0.063608, opamp_nfet_01v8_thermal_uvrms=2.3894, opamp_nfet_01v8_flicker_uvrms=1.3524, supply_ua=22.551, nef=6.6542
noise ss_hot_low_rc_low: check=98.847, in_uvrms=3.2706, opamp_uvrms=3.1363, clamp_uvrms=0.15706, bias_uvrms=0.50799, divider_uvrms=0.75893, bench_uvrms=0.036892, shares_uvrms=3.2706, opamp_nfet_01v8_uvrms=2.531, opamp_pfet_01v8_lvt_uvrms=1.8513, opamp_pfet_01v8_uvrms=0.055656, opamp_nfet_01v8_thermal_uvrms=2.1733, opamp_nfet_01v8_flicker_uvrms=1.2971, supply_ua=26.649, nef=6.7065
noise ss_hot_low_rc_high: check=98.632, in_uvrms=3.747, opamp_uvrms=3.5883, clamp_uvrms=0.13815, bias_uvrms=0.61128, divider_uvrms=0.87729, bench_uvrms=0.036943, shares_uvrms=3.747, opamp_nfet_01v8_uvrms=2.9257, opamp_pfet_01v8_lvt_uvrms=2.0762, opamp_pfet_01v8_uvrms=0.071141, opamp_nfet_01v8_thermal_uvrms=2.5713, opamp_nfet_01v8_flicker_uvrms=1.3959, supply_ua=19.705, nef=6.607
noise ss_hot_high: check=98.845, in_uvrms=3.4743, opamp_uvrms=3.3305, clamp_uvrms=0.14973, bias_uvrms=0.52853, divider_uvrms=0.82187, bench_uvrms=0.036909, shares_uvrms=3.4743, opamp_nfet_01v8_uvrms=2.7006, opamp_pfet_01v8_lvt_uvrms=1.9481, opamp_pfet_01v8_uvrms=0.061915, opamp_nfet_01v8_thermal_uvrms=2.3424, opamp_nfet_01v8_flicker_uvrms=1.3442, supply_ua=23.627, nef=6.7082
noise ss_hot_high_rc_low: check=98.917, in_uvrms=3.2115, opamp_uvrms=3.0793, clamp_uvrms=0.16058, bias_uvrms=0.47812, divider_uvrms=0.75887, bench_uvrms=0.036888, shares_uvrms=3.2115, opamp_nfet_01v8_uvrms=2.4787, opamp_pfet_01v8_lvt_uvrms=1.8262, opamp_pfet_01v8_uvrms=0.05416, opamp_nfet_01v8_thermal_uvrms=2.1203, opamp_nfet_01v8_flicker_uvrms=1.2839, supply_ua=27.896, nef=6.7377
noise ss_hot_high_rc_high: check=98.727, in_uvrms=3.6796, opamp_uvrms=3.5242, clamp_uvrms=0.14152, bias_uvrms=0.57356, divider_uvrms=0.87713, bench_uvrms=0.036935, shares_uvrms=3.6796, opamp_nfet_01v8_uvrms=2.8681, opamp_pfet_01v8_lvt_uvrms=2.0469, opamp_pfet_01v8_uvrms=0.068985, opamp_nfet_01v8_thermal_uvrms=2.5126, opamp_nfet_01v8_flicker_uvrms=1.3829, supply_ua=20.661, nef=6.6437
noise ff_cold_low: check=98.64, in_uvrms=3.4093, opamp_uvrms=3.2796, clamp_uvrms=0.12427, bias_uvrms=0.56892, divider_uvrms=0.72634, bench_uvrms=0.032948, shares_uvrms=3.4093, opamp_nfet_01v8_uvrms=2.7559, opamp_pfet_01v8_lvt_uvrms=1.7768, opamp_pfet_01v8_uvrms=0.062804, opamp_nfet_01v8_thermal_uvrms=2.3313, opamp_nfet_01v8_flicker_uvrms=1.4697, supply_ua=18.583, nef=7.3339
noise ff_cold_low_rc_low: check=98.756, in_uvrms=3.1561, opamp_uvrms=3.0384, clamp_uvrms=0.13356, bias_uvrms=0.51023, divider_uvrms=0.67061, bench_uvrms=0.032923, shares_uvrms=3.1561, opamp_nfet_01v8_uvrms=2.5389, opamp_pfet_01v8_lvt_uvrms=1.6683, opamp_pfet_01v8_uvrms=0.054514, opamp_nfet_01v8_thermal_uvrms=2.1145, opamp_nfet_01v8_flicker_uvrms=1.4053, supply_ua=21.976, nef=7.3832
noise ff_cold_low_rc_high: check=98.445, in_uvrms=3.6314, opamp_uvrms=3.4898, clamp_uvrms=0.11713, bias_uvrms=0.62658, divider_uvrms=0.77536, bench_uvrms=0.03298, shares_uvrms=3.6314, opamp_nfet_01v8_uvrms=2.9442, opamp_pfet_01v8_lvt_uvrms=1.8722, opamp_pfet_01v8_uvrms=0.070745, opamp_nfet_01v8_thermal_uvrms=2.5197, opamp_nfet_01v8_flicker_uvrms=1.5231, supply_ua=16.227, nef=7.2999
noise ff_cold_high: check=98.741, in_uvrms=3.331, opamp_uvrms=3.2054, clamp_uvrms=0.1279, bias_uvrms=0.52539, divider_uvrms=0.72622, bench_uvrms=0.03294, shares_uvrms=3.331, opamp_nfet_01v8_uvrms=2.688, opamp_pfet_01v8_lvt_uvrms=1.7452, opamp_pfet_01v8_uvrms=0.060393, opamp_nfet_01v8_thermal_uvrms=2.2627, opamp_nfet_01v8_flicker_uvrms=1.451, supply_ua=19.717, nef=7.3808
noise ff_cold_high_rc_low: check=98.844, in_uvrms=3.0852, opamp_uvrms=2.9708, clamp_uvrms=0.13744, bias_uvrms=0.47273, divider_uvrms=0.67051, bench_uvrms=0.032918, shares_uvrms=3.0852, opamp_nfet_01v8_uvrms=2.4767, opamp_pfet_01v8_lvt_uvrms=1.6398, opamp_pfet_01v8_uvrms=0.052551, opamp_nfet_01v8_thermal_uvrms=2.0516, opamp_nfet_01v8_flicker_uvrms=1.3874, supply_ua=23.285, nef=7.4293
noise ff_cold_high_rc_high: check=98.569, in_uvrms=3.5465, opamp_uvrms=3.4099, clamp_uvrms=0.1206, bias_uvrms=0.57731, divider_uvrms=0.77518, bench_uvrms=0.032969, shares_uvrms=3.5465, opamp_nfet_01v8_uvrms=2.8714, opamp_pfet_01v8_lvt_uvrms=1.8379, opamp_pfet_01v8_uvrms=0.067905, opamp_nfet_01v8_thermal_uvrms=2.4461, opamp_nfet_01v8_flicker_uvrms=1.5038, supply_ua=17.238, nef=7.3476
noise ff_hot_low: check=98.71, in_uvrms=3.6212, opamp_uvrms=3.4763, clamp_uvrms=0.14641, bias_uvrms=0.56525, divider_uvrms=0.82841, bench_uvrms=0.036918, shares_uvrms=3.6212, opamp_nfet_01v8_uvrms=2.825, opamp_pfet_01v8_lvt_uvrms=2.0248, opamp_pfet_01v8_uvrms=0.065548, opamp_nfet_01v8_thermal_uvrms=2.4613, opamp_nfet_01v8_flicker_uvrms=1.3866, supply_ua=22.305, nef=6.7933
noise ff_hot_low_rc_low: check=98.791, in_uvrms=3.3555, opamp_uvrms=3.2228, clamp_uvrms=0.15676, bias_uvrms=0.51161, divider_uvrms=0.76487, bench_uvrms=0.036895, shares_uvrms=3.3555, opamp_nfet_01v8_uvrms=2.6015, opamp_pfet_01v8_lvt_uvrms=1.9014, opamp_pfet_01v8_uvrms=0.057381, opamp_nfet_01v8_thermal_uvrms=2.2368, opamp_nfet_01v8_flicker_uvrms=1.3284, supply_ua=26.331, nef=6.8395
noise ff_hot_low_rc_high: check=98.561, in_uvrms=3.8545, opamp_uvrms=3.6976, clamp_uvrms=0.13847, bias_uvrms=0.61863, divider_uvrms=0.88423, bench_uvrms=0.036949, shares_uvrms=3.8545, opamp_nfet_01v8_uvrms=3.0194, opamp_pfet_01v8_lvt_uvrms=2.1331, opamp_pfet_01v8_uvrms=0.07339, opamp_nfet_01v8_thermal_uvrms=2.6564, opamp_nfet_01v8_flicker_uvrms=1.4355, supply_ua=19.505, nef=6.762
noise ff_hot_high: check=98.826, in_uvrms=3.559, opamp_uvrms=3.4168, clamp_uvrms=0.14964, bias_uvrms=0.53106, divider_uvrms=0.82836, bench_uvrms=0.036912, shares_uvrms=3.559, opamp_nfet_01v8_uvrms=2.7676, opamp_pfet_01v8_lvt_uvrms=2.0027, opamp_pfet_01v8_uvrms=0.063784, opamp_nfet_01v8_thermal_uvrms=2.4033, opamp_nfet_01v8_flicker_uvrms=1.3725, supply_ua=23.378, nef=6.8354
noise ff_hot_high_rc_high: check=98.693, in_uvrms=3.787, opamp_uvrms=3.6334, clamp_uvrms=0.14161, bias_uvrms=0.58021, divider_uvrms=0.88408, bench_uvrms=0.036941, shares_uvrms=3.787, opamp_nfet_01v8_uvrms=2.9581, opamp_pfet_01v8_lvt_uvrms=2.1086, opamp_pfet_01v8_uvrms=0.071255, opamp_nfet_01v8_thermal_uvrms=2.5945, opamp_nfet_01v8_flicker_uvrms=1.4209, supply_ua=20.461, nef=6.8044
noise sf_cold_low: check=98.653, in_uvrms=3.3414, opamp_uvrms=3.21, clamp_uvrms=0.12408, bias_uvrms=0.56653, divider_uvrms=0.72347, bench_uvrms=0.032946, shares_uvrms=3.3414, opamp_nfet_01v8_uvrms=2.7073, opamp_pfet_01v8_lvt_uvrms=1.7236, opamp_pfet_01v8_uvrms=0.061253, opamp_nfet_01v8_thermal_uvrms=2.291, opamp_nfet_01v8_flicker_uvrms=1.4425, supply_ua=18.603, nef=7.1918
noise sf_cold_low_rc_low: check=98.767, in_uvrms=3.0908, opamp_uvrms=2.9715, clamp_uvrms=0.13371, bias_uvrms=0.50786, divider_uvrms=0.66794, bench_uvrms=0.032922, shares_uvrms=3.0908, opamp_nfet_01v8_uvrms=2.4939, opamp_pfet_01v8_lvt_uvrms=1.6148, opamp_pfet_01v8_uvrms=0.053043, opamp_nfet_01v8_thermal_uvrms=2.0779, opamp_nfet_01v8_flicker_uvrms=1.3792, supply_ua=22.01, nef=7.2358
noise sf_cold_low_rc_high: check=98.467, in_uvrms=3.5602, opamp_uvrms=3.4168, clamp_uvrms=0.11681, bias_uvrms=0.62396, divider_uvrms=0.77227, bench_uvrms=0.032977, shares_uvrms=3.5602, opamp_nfet_01v8_uvrms=2.8913, opamp_pfet_01v8_lvt_uvrms=1.8195, opamp_pfet_01v8_uvrms=0.069076, opamp_nfet_01v8_thermal_uvrms=2.4751, opamp_nfet_01v8_flicker_uvrms=1.4944, supply_ua=16.239, nef=7.1593
noise sf_cold_high: check=98.749, in_uvrms=3.2462, opamp_uvrms=3.119, clamp_uvrms=0.12798, bias_uvrms=0.51853, divider_uvrms=0.72333, bench_uvrms=0.032938, shares_uvrms=3.2462, opamp_nfet_01v8_uvrms=2.6252, opamp_pfet_01v8_lvt_uvrms=1.6832, opamp_pfet_01v8_uvrms=0.058702, opamp_nfet_01v8_thermal_uvrms=2.2097, opamp_nfet_01v8_flicker_uvrms=1.4174, supply_ua=19.751, nef=7.1992
noise sf_cold_high_rc_low: check=98.847, in_uvrms=2.9841, opamp_uvrms=2.8679, clamp_uvrms=0.13778, bias_uvrms=0.46241, divider_uvrms=0.66785, bench_uvrms=0.032916, shares_uvrms=2.9841, opamp_nfet_01v8_uvrms=2.3978, opamp_pfet_01v8_lvt_uvrms=1.5725, opamp_pfet_01v8_uvrms=0.050734, opamp_nfet_01v8_thermal_uvrms=1.986, opamp_nfet_01v8_flicker_uvrms=1.3438, supply_ua=23.341, nef=7.1943
noise sf_cold_high_rc_high: check=98.584, in_uvrms=3.4674, opamp_uvrms=3.3293, clamp_uvrms=0.1205, bias_uvrms=0.57176, divider_uvrms=0.77208, bench_uvrms=0.032966, shares_uvrms=3.4674, opamp_nfet_01v8_uvrms=2.8136, opamp_pfet_01v8_lvt_uvrms=1.7786, opamp_pfet_01v8_uvrms=0.066171, opamp_nfet_01v8_thermal_uvrms=2.3968, opamp_nfet_01v8_flicker_uvrms=1.4736, supply_ua=17.258, nef=7.188
noise sf_hot_low: check=98.779, in_uvrms=3.5408, opamp_uvrms=3.3945, clamp_uvrms=0.1465, bias_uvrms=0.55763, divider_uvrms=0.8251, bench_uvrms=0.036915, shares_uvrms=3.5408, opamp_nfet_01v8_uvrms=2.7615, opamp_pfet_01v8_lvt_uvrms=1.973, opamp_pfet_01v8_uvrms=0.063754, opamp_nfet_01v8_thermal_uvrms=2.4062, opamp_nfet_01v8_flicker_uvrms=1.355, supply_ua=22.352, nef=6.6496
noise sf_hot_low_rc_low: check=98.857, in_uvrms=3.2752, opamp_uvrms=3.1412, clamp_uvrms=0.15712, bias_uvrms=0.50316, divider_uvrms=0.76187, bench_uvrms=0.036893, shares_uvrms=3.2752, opamp_nfet_01v8_uvrms=2.5387, opamp_pfet_01v8_lvt_uvrms=1.8491, opamp_pfet_01v8_uvrms=0.055652, opamp_nfet_01v8_thermal_uvrms=2.183, opamp_nfet_01v8_flicker_uvrms=1.296, supply_ua=26.401, nef=6.6846
noise sf_hot_low_rc_high: check=98.631, in_uvrms=3.7739, opamp_uvrms=3.6156, clamp_uvrms=0.13836, bias_uvrms=0.61142, divider_uvrms=0.88069, bench_uvrms=0.036945, shares_uvrms=3.7739, opamp_nfet_01v8_uvrms=2.955, opamp_pfet_01v8_lvt_uvrms=2.0822, opamp_pfet_01v8_uvrms=0.071521, opamp_nfet_01v8_thermal_uvrms=2.5999, opamp_nfet_01v8_flicker_uvrms=1.4044, supply_ua=19.539, nef=6.6263
noise sf_hot_high: check=98.852, in_uvrms=3.4714, opamp_uvrms=3.3276, clamp_uvrms=0.14997, bias_uvrms=0.52269, divider_uvrms=0.825, bench_uvrms=0.036909, shares_uvrms=3.4714, opamp_nfet_01v8_uvrms=2.7016, opamp_pfet_01v8_lvt_uvrms=1.9417, opamp_pfet_01v8_uvrms=0.061815, opamp_nfet_01v8_thermal_uvrms=2.3458, opamp_nfet_01v8_flicker_uvrms=1.34, supply_ua=23.433, nef=6.6748
noise sf_hot_high_rc_low: check=98.924, in_uvrms=3.2121, opamp_uvrms=3.08, clamp_uvrms=0.16085, bias_uvrms=0.47291, divider_uvrms=0.76177, bench_uvrms=0.036888, shares_uvrms=3.2121, opamp_nfet_01v8_uvrms=2.4836, opamp_pfet_01v8_lvt_uvrms=1.8207, opamp_pfet_01v8_uvrms=0.054078, opamp_nfet_01v8_thermal_uvrms=2.1274, opamp_nfet_01v8_flicker_uvrms=1.2816, supply_ua=27.652, nef=6.7093
noise sf_hot_high_rc_high: check=98.715, in_uvrms=3.699, opamp_uvrms=3.5438, clamp_uvrms=0.14144, bias_uvrms=0.57186, divider_uvrms=0.88059, bench_uvrms=0.036937, shares_uvrms=3.699, opamp_nfet_01v8_uvrms=2.8911, opamp_pfet_01v8_lvt_uvrms=2.0483, opamp_pfet_01v8_uvrms=0.069233, opamp_nfet_01v8_thermal_uvrms=2.5356, opamp_nfet_01v8_flicker_uvrms=1.389, supply_ua=20.499, nef=6.6524
noise fs_cold_low: check=98.617, in_uvrms=3.4129, opamp_uvrms=3.2828, clamp_uvrms=0.1242, bias_uvrms=0.57517, divider_uvrms=0.72352, bench_uvrms=0.032947, shares_uvrms=3.4129, opamp_nfet_01v8_uvrms=2.7541, opamp_pfet_01v8_lvt_uvrms=1.7855, opamp_pfet_01v8_uvrms=0.06282, opamp_nfet_01v8_thermal_uvrms=2.3271, opamp_nfet_01v8_flicker_uvrms=1.4729, supply_ua=18.759, nef=7.3763
noise fs_cold_low_rc_low: check=98.733, in_uvrms=3.16, opamp_uvrms=3.0419, clamp_uvrms=0.1335, bias_uvrms=0.51669, divider_uvrms=0.66798, bench_uvrms=0.032922, shares_uvrms=3.16, opamp_nfet_01v8_uvrms=2.5372, opamp_pfet_01v8_lvt_uvrms=1.6772, opamp_pfet_01v8_uvrms=0.054558, opamp_nfet_01v8_thermal_uvrms=2.1103, opamp_nfet_01v8_flicker_uvrms=1.4086, supply_ua=22.194, nef=7.4287
noise fs_cold_low_rc_high: check=98.425, in_uvrms=3.6349, opamp_uvrms=3.4929, clamp_uvrms=0.1171, bias_uvrms=0.63289, divider_uvrms=0.77233, bench_uvrms=0.032979, shares_uvrms=3.6349, opamp_nfet_01v8_uvrms=2.9426, opamp_pfet_01v8_lvt_uvrms=1.8805, opamp_pfet_01v8_uvrms=0.070741, opamp_nfet_01v8_thermal_uvrms=2.5158, opamp_nfet_01v8_flicker_uvrms=1.5264, supply_ua=16.376, nef=7.3401
noise fs_cold_high: check=98.739, in_uvrms=3.3375, opamp_uvrms=3.2118, clamp_uvrms=0.12777, bias_uvrms=0.53164, divider_uvrms=0.7234, bench_uvrms=0.03294, shares_uvrms=3.3375, opamp_nfet_01v8_uvrms=2.6873, opamp_pfet_01v8_lvt_uvrms=1.7579, opamp_pfet_01v8_uvrms=0.060501, opamp_nfet_01v8_thermal_uvrms=2.2596, opamp_nfet_01v8_flicker_uvrms=1.4546, supply_ua=19.89, nef=7.4276
noise fs_cold_high_rc_low: check=98.84, in_uvrms=3.0921, opamp_uvrms=2.9775, clamp_uvrms=0.13722, bias_uvrms=0.47902, divider_uvrms=0.66791, bench_uvrms=0.032918, shares_uvrms=3.0921, opamp_nfet_01v8_uvrms=2.4763, opamp_pfet_01v8_lvt_uvrms=1.6526, opamp_pfet_01v8_uvrms=0.052695, opamp_nfet_01v8_thermal_uvrms=2.0486, opamp_nfet_01v8_flicker_uvrms=1.3911, supply_ua=23.501, nef=7.4802
noise fs_cold_high_rc_high: check=98.569, in_uvrms=3.553, opamp_uvrms=3.4163, clamp_uvrms=0.12051, bias_uvrms=0.58364, divider_uvrms=0.77216, bench_uvrms=0.032969, shares_uvrms=3.553, opamp_nfet_01v8_uvrms=2.871, opamp_pfet_01v8_lvt_uvrms=1.8503, opamp_pfet_01v8_uvrms=0.067988, opamp_nfet_01v8_thermal_uvrms=2.4434, opamp_nfet_01v8_flicker_uvrms=1.5075, supply_ua=17.382, nef=7.3919
noise fs_hot_low: check=98.562, in_uvrms=3.6257, opamp_uvrms=3.4803, clamp_uvrms=0.14677, bias_uvrms=0.57364, divider_uvrms=0.82525, bench_uvrms=0.036919, shares_uvrms=3.6257, opamp_nfet_01v8_uvrms=2.8293, opamp_pfet_01v8_lvt_uvrms=2.0256, opamp_pfet_01v8_uvrms=0.065533, opamp_nfet_01v8_thermal_uvrms=2.4624, opamp_nfet_01v8_flicker_uvrms=1.3934, supply_ua=22.499, nef=6.8314
noise fs_hot_low_rc_low: check=98.61, in_uvrms=3.3613, opamp_uvrms=3.2282, clamp_uvrms=0.15672, bias_uvrms=0.52026, divider_uvrms=0.76198, bench_uvrms=0.036895, shares_uvrms=3.3613, opamp_nfet_01v8_uvrms=2.6072, opamp_pfet_01v8_lvt_uvrms=1.9027, opamp_pfet_01v8_uvrms=0.057373, opamp_nfet_01v8_thermal_uvrms=2.2388, opamp_nfet_01v8_flicker_uvrms=1.3361, supply_ua=26.574, nef=6.8829
noise fs_hot_low_rc_high: check=98.43, in_uvrms=3.8593, opamp_uvrms=3.702, clamp_uvrms=0.13878, bias_uvrms=0.62686, divider_uvrms=0.88085, bench_uvrms=0.036949, shares_uvrms=3.8593, opamp_nfet_01v8_uvrms=3.0244, opamp_pfet_01v8_lvt_uvrms=2.1337, opamp_pfet_01v8_uvrms=0.073378, opamp_nfet_01v8_thermal_uvrms=2.6582, opamp_nfet_01v8_flicker_uvrms=1.4424, supply_ua=19.669, nef=6.7987
noise fs_hot_high: check=98.803, in_uvrms=3.5696, opamp_uvrms=3.4274, clamp_uvrms=0.14969, bias_uvrms=0.53855, divider_uvrms=0.82516, bench_uvrms=0.036912, shares_uvrms=3.5696, opamp_nfet_01v8_uvrms=2.7733, opamp_pfet_01v8_lvt_uvrms=2.0129, opamp_pfet_01v8_uvrms=0.064016, opamp_nfet_01v8_thermal_uvrms=2.4057, opamp_nfet_01v8_flicker_uvrms=1.3798, supply_ua=23.57, nef=6.8838
noise fs_hot_high_rc_low: check=98.878, in_uvrms=3.3107, opamp_uvrms=3.1801, clamp_uvrms=0.16032, bias_uvrms=0.4898, divider_uvrms=0.76189, bench_uvrms=0.03689, shares_uvrms=3.3107, opamp_nfet_01v8_uvrms=2.5552, opamp_pfet_01v8_lvt_uvrms=1.8924, opamp_pfet_01v8_uvrms=0.056271, opamp_nfet_01v8_thermal_uvrms=2.1861, opamp_nfet_01v8_flicker_uvrms=1.3228, supply_ua=27.812, nef=6.9353
noise fs_hot_high_rc_high: check=98.668, in_uvrms=3.7969, opamp_uvrms=3.6434, clamp_uvrms=0.14172, bias_uvrms=0.58746, divider_uvrms=0.88071, bench_uvrms=0.036941, shares_uvrms=3.7969, opamp_nfet_01v8_uvrms=2.9634, opamp_pfet_01v8_lvt_uvrms=2.1185, opamp_pfet_01v8_uvrms=0.07146, opamp_nfet_01v8_thermal_uvrms=2.5966, opamp_nfet_01v8_flicker_uvrms=1.4279, supply_ua=20.622, nef=6.849
row noise, met: 3.85932 uVrms (at most 6) at fs_hot_low_rc_high; 63 values from 2.9841 to 3.8593
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.noise/spec
```

## psrr

```
$ signoff sim sweeps/crossings.toml psrr
psrr tt: gain_signal=98.935, gain_vdd=0.011153, gain_vss=0.047044, gain_tracking=48.969, vdd_db=78.959, vss_db=66.457, vdd_tracking_db=6.1086
psrr ss_cold: gain_signal=98.789, gain_vdd=0.012989, gain_vss=0.062116, gain_tracking=48.896, vdd_db=77.623, vss_db=64.03, vdd_tracking_db=6.1087
psrr ff_hot: gain_signal=98.998, gain_vdd=0.010244, gain_vss=0.035381, gain_tracking=49.001, vdd_db=79.703, vss_db=68.937, vdd_tracking_db=6.1085
psrr sf: gain_signal=98.935, gain_vdd=0.011144, gain_vss=0.046984, gain_tracking=48.969, vdd_db=78.966, vss_db=66.468, vdd_tracking_db=6.1086
psrr fs: gain_signal=98.908, gain_vdd=0.011421, gain_vss=0.048003, gain_tracking=48.956, vdd_db=78.751, vss_db=66.279, vdd_tracking_db=6.1086
psrr tt_cold_low: gain_signal=98.859, gain_vdd=0.012679, gain_vss=0.049428, gain_tracking=48.93, vdd_db=77.838, vss_db=66.021, vdd_tracking_db=6.1088
psrr tt_cold_low_rc_low: gain_signal=98.891, gain_vdd=0.012363, gain_vss=0.037485, gain_tracking=48.945, vdd_db=78.061, vss_db=68.426, vdd_tracking_db=6.1088
psrr tt_cold_low_rc_high: gain_signal=98.783, gain_vdd=0.013036, gain_vss=0.062888, gain_tracking=48.893, vdd_db=77.591, vss_db=63.922, vdd_tracking_db=6.1087
psrr tt_cold_high: gain_signal=98.928, gain_vdd=0.010696, gain_vss=0.048036, gain_tracking=48.966, vdd_db=79.322, vss_db=66.275, vdd_tracking_db=6.1085
psrr tt_cold_high_rc_low: gain_signal=98.952, gain_vdd=0.010407, gain_vss=0.036718, gain_tracking=48.977, vdd_db=79.562, vss_db=68.611, vdd_tracking_db=6.1086
psrr tt_cold_high_rc_high: gain_signal=98.864, gain_vdd=0.011008, gain_vss=0.060816, gain_tracking=48.935, vdd_db=79.066, vss_db=64.221, vdd_tracking_db=6.1085
psrr tt_hot_low: gain_signal=98.931, gain_vdd=0.011793, gain_vss=0.045843, gain_tracking=48.967, vdd_db=78.474, vss_db=66.681, vdd_tracking_db=6.1086
psrr tt_hot_low_rc_low: gain_signal=98.933, gain_vdd=0.01165, gain_vss=0.035313, gain_tracking=48.967, vdd_db=78.58, vss_db=68.948, vdd_tracking_db=6.1087
psrr tt_hot_low_rc_high: gain_signal=98.871, gain_vdd=0.012145, gain_vss=0.058512, gain_tracking=48.937, vdd_db=78.214, vss_db=64.556, vdd_tracking_db=6.1086
psrr tt_hot_high: gain_signal=98.995, gain_vdd=0.010276, gain_vss=0.045232, gain_tracking=48.999, vdd_db=79.676, vss_db=66.803, vdd_tracking_db=6.1084
psrr tt_hot_high_rc_low: gain_signal=99.012, gain_vdd=0.010062, gain_vss=0.034719, gain_tracking=49.008, vdd_db=79.86, vss_db=69.102, vdd_tracking_db=6.1085
psrr tt_hot_high_rc_high: gain_signal=98.952, gain_vdd=0.010504, gain_vss=0.056979, gain_tracking=48.978, vdd_db=79.481, vss_db=64.794, vdd_tracking_db=6.1084
psrr ss_cold_low: gain_signal=98.859, gain_vdd=0.012667, gain_vss=0.048811, gain_tracking=48.93, vdd_db=77.847, vss_db=66.13, vdd_tracking_db=6.1088
psrr ss_cold_low_rc_low: gain_signal=98.89, gain_vdd=0.012399, gain_vss=0.037, gain_tracking=48.945, vdd_db=78.035, vss_db=68.539, vdd_tracking_db=6.1089
psrr ss_cold_high: gain_signal=98.926, gain_vdd=0.010594, gain_vss=0.047412, gain_tracking=48.965, vdd_db=79.405, vss_db=66.388, vdd_tracking_db=6.1085
psrr ss_cold_high_rc_low: gain_signal=98.947, gain_vdd=0.010305, gain_vss=0.036241, gain_tracking=48.975, vdd_db=79.647, vss_db=68.724, vdd_tracking_db=6.1086
psrr ss_cold_high_rc_high: gain_signal=98.865, gain_vdd=0.010904, gain_vss=0.060032, gain_tracking=48.935, vdd_db=79.149, vss_db=64.333, vdd_tracking_db=6.1085
psrr ss_hot_low: gain_signal=98.939, gain_vdd=0.011762, gain_vss=0.045398, gain_tracking=48.971, vdd_db=78.498, vss_db=66.767, vdd_tracking_db=6.1086
psrr ss_hot_low_rc_low: gain_signal=98.95, gain_vdd=0.011603, gain_vss=0.034826, gain_tracking=48.976, vdd_db=78.617, vss_db=69.07, vdd_tracking_db=6.1087
psrr ss_hot_low_rc_high: gain_signal=98.894, gain_vdd=0.01196, gain_vss=0.057186, gain_tracking=48.949, vdd_db=78.349, vss_db=64.757, vdd_tracking_db=6.1086
psrr ss_hot_high: gain_signal=99, gain_vdd=0.010153, gain_vss=0.044598, gain_tracking=49.002, vdd_db=79.781, vss_db=66.926, vdd_tracking_db=6.1084
psrr ss_hot_high_rc_low: gain_signal=99.008, gain_vdd=0.0099471, gain_vss=0.034279, gain_tracking=49.006, vdd_db=79.96, vss_db=69.213, vdd_tracking_db=6.1085
psrr ss_hot_high_rc_high: gain_signal=98.964, gain_vdd=0.010314, gain_vss=0.05577, gain_tracking=48.984, vdd_db=79.641, vss_db=64.981, vdd_tracking_db=6.1083
psrr ff_cold_low: gain_signal=98.853, gain_vdd=0.012757, gain_vss=0.050102, gain_tracking=48.927, vdd_db=77.785, vss_db=65.903, vdd_tracking_db=6.1088
psrr ff_cold_low_rc_low: gain_signal=98.883, gain_vdd=0.012429, gain_vss=0.038027, gain_tracking=48.942, vdd_db=78.014, vss_db=68.301, vdd_tracking_db=6.1089
psrr ff_cold_low_rc_high: gain_signal=98.776, gain_vdd=0.013125, gain_vss=0.063714, gain_tracking=48.889, vdd_db=77.531, vss_db=63.808, vdd_tracking_db=6.1087
psrr ff_cold_high: gain_signal=98.925, gain_vdd=0.010815, gain_vss=0.048694, gain_tracking=48.964, vdd_db=79.226, vss_db=66.156, vdd_tracking_db=6.1085
psrr ff_cold_high_rc_low: gain_signal=98.955, gain_vdd=0.010535, gain_vss=0.03723, gain_tracking=48.979, vdd_db=79.456, vss_db=68.491, vdd_tracking_db=6.1086
psrr ff_cold_high_rc_high: gain_signal=98.859, gain_vdd=0.011125, gain_vss=0.061631, gain_tracking=48.932, vdd_db=78.975, vss_db=64.104, vdd_tracking_db=6.1085
psrr ff_hot_low: gain_signal=98.892, gain_vdd=0.01201, gain_vss=0.047035, gain_tracking=48.947, vdd_db=78.312, vss_db=66.455, vdd_tracking_db=6.1086
psrr ff_hot_low_rc_low: gain_signal=98.9, gain_vdd=0.011814, gain_vss=0.036111, gain_tracking=48.951, vdd_db=78.456, vss_db=68.751, vdd_tracking_db=6.1087
psrr ff_hot_low_rc_high: gain_signal=98.841, gain_vdd=0.012264, gain_vss=0.059386, gain_tracking=48.923, vdd_db=78.126, vss_db=64.425, vdd_tracking_db=6.1086
psrr ff_hot_high: gain_signal=98.995, gain_vdd=0.01042, gain_vss=0.045909, gain_tracking=48.999, vdd_db=79.555, vss_db=66.674, vdd_tracking_db=6.1084
psrr ff_hot_high_rc_high: gain_signal=98.94, gain_vdd=0.010638, gain_vss=0.057803, gain_tracking=48.972, vdd_db=79.37, vss_db=64.668, vdd_tracking_db=6.1084
psrr sf_cold_low: gain_signal=98.859, gain_vdd=0.012875, gain_vss=0.049128, gain_tracking=48.93, vdd_db=77.706, vss_db=66.074, vdd_tracking_db=6.1088
psrr sf_cold_low_rc_low: gain_signal=98.89, gain_vdd=0.012712, gain_vss=0.03726, gain_tracking=48.945, vdd_db=77.819, vss_db=68.478, vdd_tracking_db=6.1089
psrr sf_cold_low_rc_high: gain_signal=98.788, gain_vdd=0.013128, gain_vss=0.062487, gain_tracking=48.895, vdd_db=77.53, vss_db=63.978, vdd_tracking_db=6.1088
psrr sf_cold_high: gain_signal=98.927, gain_vdd=0.010559, gain_vss=0.047539, gain_tracking=48.966, vdd_db=79.433, vss_db=66.365, vdd_tracking_db=6.1085
psrr sf_cold_high_rc_low: gain_signal=98.949, gain_vdd=0.010201, gain_vss=0.036102, gain_tracking=48.976, vdd_db=79.735, vss_db=68.758, vdd_tracking_db=6.1086
psrr sf_cold_high_rc_high: gain_signal=98.865, gain_vdd=0.010897, gain_vss=0.060348, gain_tracking=48.935, vdd_db=79.155, vss_db=64.287, vdd_tracking_db=6.1084
psrr sf_hot_low: gain_signal=98.952, gain_vdd=0.011869, gain_vss=0.0458, gain_tracking=48.977, vdd_db=78.42, vss_db=66.691, vdd_tracking_db=6.1086
psrr sf_hot_low_rc_low: gain_signal=98.961, gain_vdd=0.011698, gain_vss=0.035015, gain_tracking=48.981, vdd_db=78.547, vss_db=69.024, vdd_tracking_db=6.1087
psrr sf_hot_low_rc_high: gain_signal=98.901, gain_vdd=0.012101, gain_vss=0.057968, gain_tracking=48.952, vdd_db=78.248, vss_db=64.64, vdd_tracking_db=6.1086
psrr sf_hot_high: gain_signal=99.004, gain_vdd=0.010125, gain_vss=0.04479, gain_tracking=49.004, vdd_db=79.805, vss_db=66.889, vdd_tracking_db=6.1084
psrr sf_hot_high_rc_low: gain_signal=99.01, gain_vdd=0.0099273, gain_vss=0.034488, gain_tracking=49.007, vdd_db=79.977, vss_db=69.16, vdd_tracking_db=6.1085
psrr sf_hot_high_rc_high: gain_signal=98.957, gain_vdd=0.010358, gain_vss=0.056444, gain_tracking=48.981, vdd_db=79.604, vss_db=64.876, vdd_tracking_db=6.1083
psrr fs_cold_low: gain_signal=98.829, gain_vdd=0.012748, gain_vss=0.049925, gain_tracking=48.915, vdd_db=77.788, vss_db=65.931, vdd_tracking_db=6.1088
psrr fs_cold_low_rc_low: gain_signal=98.859, gain_vdd=0.012427, gain_vss=0.037927, gain_tracking=48.93, vdd_db=78.013, vss_db=68.321, vdd_tracking_db=6.1089
psrr fs_cold_low_rc_high: gain_signal=98.754, gain_vdd=0.013113, gain_vss=0.06347, gain_tracking=48.879, vdd_db=77.537, vss_db=63.84, vdd_tracking_db=6.1087
psrr fs_cold_high: gain_signal=98.926, gain_vdd=0.010869, gain_vss=0.048481, gain_tracking=48.965, vdd_db=79.182, vss_db=66.195, vdd_tracking_db=6.1085
psrr fs_cold_high_rc_low: gain_signal=98.951, gain_vdd=0.0106, gain_vss=0.037058, gain_tracking=48.977, vdd_db=79.402, vss_db=68.531, vdd_tracking_db=6.1086
psrr fs_cold_high_rc_high: gain_signal=98.86, gain_vdd=0.011171, gain_vss=0.06138, gain_tracking=48.932, vdd_db=78.938, vss_db=64.14, vdd_tracking_db=6.1085
psrr fs_hot_low: gain_signal=98.74, gain_vdd=0.012046, gain_vss=0.047293, gain_tracking=48.872, vdd_db=78.273, vss_db=66.394, vdd_tracking_db=6.1086
psrr fs_hot_low_rc_low: gain_signal=98.719, gain_vdd=0.011857, gain_vss=0.036652, gain_tracking=48.861, vdd_db=78.409, vss_db=68.606, vdd_tracking_db=6.1087
psrr fs_hot_low_rc_high: gain_signal=98.709, gain_vdd=0.01229, gain_vss=0.059434, gain_tracking=48.857, vdd_db=78.096, vss_db=64.406, vdd_tracking_db=6.1086
psrr fs_hot_high: gain_signal=98.968, gain_vdd=0.010502, gain_vss=0.045848, gain_tracking=48.986, vdd_db=79.485, vss_db=66.683, vdd_tracking_db=6.1085
psrr fs_hot_high_rc_low: gain_signal=98.974, gain_vdd=0.01034, gain_vss=0.03536, gain_tracking=48.988, vdd_db=79.62, vss_db=68.94, vdd_tracking_db=6.1085
psrr fs_hot_high_rc_high: gain_signal=98.921, gain_vdd=0.010711, gain_vss=0.057704, gain_tracking=48.963, vdd_db=79.309, vss_db=64.682, vdd_tracking_db=6.1084
row psrr_vdd, met: 77.5302 dB (at least 50) at sf_cold_low_rc_high; 63 values from 77.53 to 79.977
row psrr_vss, met: 63.8083 dB (at least 50) at ff_cold_low_rc_high; 63 values from 63.808 to 69.213
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.psrr/spec
```

## tran

```
$ signoff sim sweeps/crossings.toml tran
tran tt vdc=-0.2: in_start=-0.19856, in_s=1.2501e-07, in_c=-2.0375e-12, out_s=1.4028e-05, out_c=-8.9883e-07, trend_s=-1.5914e-06, trend_c=9.247e-10, out_first=0.88016, out_last=0.87056, gain_db=39.903, mean_power=3.7292e-05, power_uw=37.292, headroom_v=0.43649, input_error=-0.00024726, input_error_mv=0.24726, output_mean=0.87497
tran tt vdc=0.2: in_start=0.19721, in_s=1.2501e-07, in_c=-2.0375e-12, out_s=1.4028e-05, out_c=-8.9883e-07, trend_s=-1.5914e-06, trend_c=9.247e-10, out_first=0.88016, out_last=0.87056, gain_db=39.903, mean_power=3.7292e-05, power_uw=37.292, headroom_v=0.43649, input_error=-0.00024726, input_error_mv=0.24726, output_mean=0.87497
tran ss_cold vdc=-0.2: in_start=-0.19859, in_s=1.25e-07, in_c=-2.475e-13, out_s=1.3924e-05, out_c=-1.034e-06, trend_s=-1.5915e-06, trend_c=2.4291e-10, out_first=0.79207, out_last=0.78293, gain_db=39.895, mean_power=2.6566e-05, power_uw=26.566, headroom_v=0.22971, input_error=-0.00022847, input_error_mv=0.22847, output_mean=0.78715
tran ss_cold vdc=0.2: in_start=0.19855, in_s=1.25e-07, in_c=-2.475e-13, out_s=1.3924e-05, out_c=-1.034e-06, trend_s=-1.5915e-06, trend_c=2.4291e-10, out_first=0.79207, out_last=0.78293, gain_db=39.895, mean_power=2.6566e-05, power_uw=26.566, headroom_v=0.22971, input_error=-0.00022847, input_error_mv=0.22847, output_mean=0.78715
tran ff_hot vdc=-0.2: in_start=-0.19757, in_s=1.2501e-07, in_c=-9.634e-13, out_s=1.4103e-05, out_c=-6.5908e-07, trend_s=-1.5915e-06, trend_c=6.2591e-10, out_first=0.9685, out_last=0.95863, gain_db=39.912, mean_power=5.4607e-05, power_uw=54.607, headroom_v=0.66368, input_error=-0.00026355, input_error_mv=0.26355, output_mean=0.96312
tran ff_hot vdc=0.2: in_start=0.18268, in_s=1.2501e-07, in_c=-9.634e-13, out_s=1.4103e-05, out_c=-6.5908e-07, trend_s=-1.5915e-06, trend_c=6.2591e-10, out_first=0.9685, out_last=0.95863, gain_db=39.912, mean_power=5.4607e-05, power_uw=54.607, headroom_v=0.66368, input_error=-0.00026355, input_error_mv=0.26355, output_mean=0.96312
tran sf vdc=-0.2: in_start=-0.19858, in_s=1.25e-07, in_c=-1.4908e-13, out_s=1.4036e-05, out_c=-7.8469e-07, trend_s=-1.5915e-06, trend_c=1.5798e-10, out_first=0.88025, out_last=0.87068, gain_db=39.908, mean_power=3.7164e-05, power_uw=37.164, headroom_v=0.30144, input_error=-0.00024743, input_error_mv=0.24743, output_mean=0.87507
tran sf vdc=0.2: in_start=0.19853, in_s=1.25e-07, in_c=-1.4908e-13, out_s=1.4036e-05, out_c=-7.8469e-07, trend_s=-1.5915e-06, trend_c=1.5798e-10, out_first=0.88025, out_last=0.87068, gain_db=39.908, mean_power=3.7164e-05, power_uw=37.164, headroom_v=0.30144, input_error=-0.00024743, input_error_mv=0.24743, output_mean=0.87507
tran fs vdc=-0.2: in_start=-0.19793, in_s=1.2501e-07, in_c=-1.9717e-12, out_s=1.4036e-05, out_c=-9.0595e-07, trend_s=-1.5914e-06, trend_c=9.1073e-10, out_first=0.88012, out_last=0.87045, gain_db=39.901, mean_power=3.7418e-05, power_uw=37.418, headroom_v=0.57657, input_error=-0.00024713, input_error_mv=0.24713, output_mean=0.87489
tran fs vdc=0.2: in_start=0.18588, in_s=1.2501e-07, in_c=-1.9717e-12, out_s=1.4036e-05, out_c=-9.0596e-07, trend_s=-1.5914e-06, trend_c=9.1073e-10, out_first=0.88012, out_last=0.87045, gain_db=39.901, mean_power=3.7418e-05, power_uw=37.418, headroom_v=0.57657, input_error=-0.00024713, input_error_mv=0.24713, output_mean=0.87489
tran tt_cold_low vdc=-0.2: in_start=-0.19862, in_s=1.25e-07, in_c=-8.5307e-14, out_s=1.3885e-05, out_c=-8.3493e-07, trend_s=-1.5915e-06, trend_c=9.508e-11, out_first=0.79222, out_last=0.78342, gain_db=39.901, mean_power=3.0278e-05, power_uw=30.278, headroom_v=0.30242, input_error=-0.0002243, input_error_mv=0.2243, output_mean=0.78746
tran tt_cold_low vdc=0.2: in_start=0.19814, in_s=1.25e-07, in_c=-8.5307e-14, out_s=1.3885e-05, out_c=-8.3493e-07, trend_s=-1.5915e-06, trend_c=9.508e-11, out_first=0.79222, out_last=0.78342, gain_db=39.901, mean_power=3.0278e-05, power_uw=30.278, headroom_v=0.30242, input_error=-0.0002243, input_error_mv=0.2243, output_mean=0.78746
tran tt_cold_low_rc_low vdc=-0.2: in_start=-0.19862, in_s=1.25e-07, in_c=-8.5418e-14, out_s=1.3812e-05, out_c=-6.5107e-07, trend_s=-1.5915e-06, trend_c=9.5195e-11, out_first=0.79252, out_last=0.78422, gain_db=39.904, mean_power=3.5824e-05, power_uw=35.824, headroom_v=0.29019, input_error=-0.00021916, input_error_mv=0.21916, output_mean=0.788
tran tt_cold_low_rc_low vdc=0.2: in_start=0.19814, in_s=1.25e-07, in_c=-8.5418e-14, out_s=1.3812e-05, out_c=-6.5107e-07, trend_s=-1.5915e-06, trend_c=9.5196e-11, out_first=0.79252, out_last=0.78422, gain_db=39.904, mean_power=3.5824e-05, power_uw=35.824, headroom_v=0.29019, input_error=-0.00021916, input_error_mv=0.21916, output_mean=0.788
tran tt_cold_low_rc_high vdc=-0.2: in_start=-0.19862, in_s=1.25e-07, in_c=-8.5228e-14, out_s=1.3927e-05, out_c=-1.0327e-06, trend_s=-1.5915e-06, trend_c=9.4998e-11, out_first=0.79199, out_last=0.78283, gain_db=39.895, mean_power=2.6431e-05, power_uw=26.431, headroom_v=0.312, input_error=-0.00022811, input_error_mv=0.22811, output_mean=0.78706
tran tt_cold_low_rc_high vdc=0.2: in_start=0.19814, in_s=1.25e-07, in_c=-8.5228e-14, out_s=1.3927e-05, out_c=-1.0327e-06, trend_s=-1.5915e-06, trend_c=9.4998e-11, out_first=0.79199, out_last=0.78283, gain_db=39.895, mean_power=2.6431e-05, power_uw=26.431, headroom_v=0.312, input_error=-0.00022811, input_error_mv=0.22811, output_mean=0.78706
tran tt_cold_high vdc=-0.2: in_start=-0.19862, in_s=1.2501e-07, in_c=-1.0762e-12, out_s=1.4194e-05, out_c=-8.6773e-07, trend_s=-1.5915e-06, trend_c=6.6678e-10, out_first=0.96815, out_last=0.95764, gain_db=39.906, mean_power=3.9257e-05, power_uw=39.257, headroom_v=0.47929, input_error=-0.00027137, input_error_mv=0.27137, output_mean=0.96245
tran tt_cold_high vdc=0.2: in_start=0.19814, in_s=1.2501e-07, in_c=-1.0762e-12, out_s=1.4194e-05, out_c=-8.6773e-07, trend_s=-1.5915e-06, trend_c=6.6678e-10, out_first=0.96815, out_last=0.95764, gain_db=39.906, mean_power=3.9257e-05, power_uw=39.257, headroom_v=0.47929, input_error=-0.00027137, input_error_mv=0.27137, output_mean=0.96245
tran tt_cold_high_rc_low vdc=-0.2: in_start=-0.19862, in_s=1.2501e-07, in_c=-1.0762e-12, out_s=1.4097e-05, out_c=-6.9328e-07, trend_s=-1.5915e-06, trend_c=6.6678e-10, out_first=0.96852, out_last=0.95863, gain_db=39.907, mean_power=4.6389e-05, power_uw=46.389, headroom_v=0.46694, input_error=-0.00026489, input_error_mv=0.26489, output_mean=0.96313
tran tt_cold_high_rc_low vdc=0.2: in_start=0.19814, in_s=1.2501e-07, in_c=-1.0762e-12, out_s=1.4097e-05, out_c=-6.9328e-07, trend_s=-1.5915e-06, trend_c=6.6678e-10, out_first=0.96852, out_last=0.95863, gain_db=39.907, mean_power=4.6389e-05, power_uw=46.389, headroom_v=0.46694, input_error=-0.00026489, input_error_mv=0.26489, output_mean=0.96313
tran tt_cold_high_rc_high vdc=-0.2: in_start=-0.19862, in_s=1.2501e-07, in_c=-1.0762e-12, out_s=1.4256e-05, out_c=-1.0554e-06, trend_s=-1.5915e-06, trend_c=6.6679e-10, out_first=0.96787, out_last=0.95689, gain_db=39.901, mean_power=3.4305e-05, power_uw=34.305, headroom_v=0.48897, input_error=-0.00027617, input_error_mv=0.27618, output_mean=0.96196
tran tt_cold_high_rc_high vdc=0.2: in_start=0.19814, in_s=1.2501e-07, in_c=-1.0762e-12, out_s=1.4256e-05, out_c=-1.0554e-06, trend_s=-1.5915e-06, trend_c=6.6679e-10, out_first=0.96787, out_last=0.95689, gain_db=39.901, mean_power=3.4305e-05, power_uw=34.305, headroom_v=0.48897, input_error=-0.00027617, input_error_mv=0.27618, output_mean=0.96196
tran tt_hot_low vdc=-0.2: in_start=-0.19824, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3878e-05, out_c=-7.7151e-07, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79223, out_last=0.78354, gain_db=39.906, mean_power=3.6342e-05, power_uw=36.342, headroom_v=0.41795, input_error=-0.00022251, input_error_mv=0.22251, output_mean=0.78753
tran tt_hot_low vdc=0.2: in_start=0.19356, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3878e-05, out_c=-7.7151e-07, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79223, out_last=0.78354, gain_db=39.906, mean_power=3.6342e-05, power_uw=36.342, headroom_v=0.41795, input_error=-0.00022251, input_error_mv=0.22251, output_mean=0.78753
tran tt_hot_low_rc_low vdc=-0.2: in_start=-0.19824, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3803e-05, out_c=-6.041e-07, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79252, out_last=0.78432, gain_db=39.907, mean_power=4.2924e-05, power_uw=42.923, headroom_v=0.40404, input_error=-0.00021751, input_error_mv=0.21751, output_mean=0.78805
tran tt_hot_low_rc_low vdc=0.2: in_start=0.19356, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3803e-05, out_c=-6.041e-07, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79252, out_last=0.78432, gain_db=39.907, mean_power=4.2924e-05, power_uw=42.923, headroom_v=0.40404, input_error=-0.00021751, input_error_mv=0.21751, output_mean=0.78805
tran tt_hot_low_rc_high vdc=-0.2: in_start=-0.19824, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3923e-05, out_c=-9.5172e-07, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79201, out_last=0.78296, gain_db=39.902, mean_power=3.1768e-05, power_uw=31.768, headroom_v=0.4288, input_error=-0.00022623, input_error_mv=0.22623, output_mean=0.78713
tran tt_hot_low_rc_high vdc=0.2: in_start=0.19356, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3923e-05, out_c=-9.5172e-07, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79201, out_last=0.78296, gain_db=39.902, mean_power=3.1768e-05, power_uw=31.768, headroom_v=0.4288, input_error=-0.00022623, input_error_mv=0.22623, output_mean=0.78713
tran tt_hot_high vdc=-0.2: in_start=-0.19824, in_s=1.25e-07, in_c=-1.2756e-13, out_s=1.42e-05, out_c=-7.4536e-07, trend_s=-1.5915e-06, trend_c=1.3751e-10, out_first=0.9682, out_last=0.95776, gain_db=39.913, mean_power=4.6545e-05, power_uw=46.545, headroom_v=0.59514, input_error=-0.00026975, input_error_mv=0.26975, output_mean=0.96254
tran tt_hot_high vdc=0.2: in_start=0.19356, in_s=1.25e-07, in_c=-1.2756e-13, out_s=1.42e-05, out_c=-7.4536e-07, trend_s=-1.5915e-06, trend_c=1.3751e-10, out_first=0.9682, out_last=0.95776, gain_db=39.913, mean_power=4.6545e-05, power_uw=46.545, headroom_v=0.59514, input_error=-0.00026975, input_error_mv=0.26975, output_mean=0.96254
tran tt_hot_high_rc_low vdc=-0.2: in_start=-0.19824, in_s=1.25e-07, in_c=-1.2756e-13, out_s=1.4104e-05, out_c=-5.8476e-07, trend_s=-1.5915e-06, trend_c=1.3751e-10, out_first=0.96856, out_last=0.95872, gain_db=39.914, mean_power=5.4924e-05, power_uw=54.924, headroom_v=0.58112, input_error=-0.0002635, input_error_mv=0.2635, output_mean=0.96319
tran tt_hot_high_rc_low vdc=0.2: in_start=0.19356, in_s=1.25e-07, in_c=-1.2756e-13, out_s=1.4104e-05, out_c=-5.8476e-07, trend_s=-1.5915e-06, trend_c=1.3751e-10, out_first=0.96856, out_last=0.95872, gain_db=39.914, mean_power=5.4924e-05, power_uw=54.924, headroom_v=0.58112, input_error=-0.0002635, input_error_mv=0.2635, output_mean=0.96319
tran tt_hot_high_rc_high vdc=-0.2: in_start=-0.19824, in_s=1.25e-07, in_c=-1.2756e-13, out_s=1.4263e-05, out_c=-9.1821e-07, trend_s=-1.5915e-06, trend_c=1.3751e-10, out_first=0.96794, out_last=0.95704, gain_db=39.91, mean_power=4.0721e-05, power_uw=40.721, headroom_v=0.60609, input_error=-0.00027441, input_error_mv=0.27441, output_mean=0.96205
tran tt_hot_high_rc_high vdc=0.2: in_start=0.19356, in_s=1.25e-07, in_c=-1.2756e-13, out_s=1.4263e-05, out_c=-9.1821e-07, trend_s=-1.5915e-06, trend_c=1.3751e-10, out_first=0.96794, out_last=0.95704, gain_db=39.91, mean_power=4.0721e-05, power_uw=40.721, headroom_v=0.60609, input_error=-0.00027441, input_error_mv=0.27441, output_mean=0.96205
tran ss_cold_low vdc=-0.2: in_start=-0.19859, in_s=1.25e-07, in_c=-2.4749e-13, out_s=1.388e-05, out_c=-8.381e-07, trend_s=-1.5915e-06, trend_c=2.4291e-10, out_first=0.7923, out_last=0.78354, gain_db=39.901, mean_power=3.0445e-05, power_uw=30.445, headroom_v=0.22013, input_error=-0.00022458, input_error_mv=0.22458, output_mean=0.78756
tran ss_cold_low vdc=0.2: in_start=0.19855, in_s=1.25e-07, in_c=-2.4749e-13, out_s=1.388e-05, out_c=-8.381e-07, trend_s=-1.5915e-06, trend_c=2.4291e-10, out_first=0.7923, out_last=0.78354, gain_db=39.901, mean_power=3.0445e-05, power_uw=30.445, headroom_v=0.22013, input_error=-0.00022458, input_error_mv=0.22458, output_mean=0.78756
tran ss_cold_low_rc_low vdc=-0.2: in_start=-0.19859, in_s=1.25e-07, in_c=-2.4749e-13, out_s=1.3805e-05, out_c=-6.5574e-07, trend_s=-1.5915e-06, trend_c=2.4291e-10, out_first=0.79262, out_last=0.78436, gain_db=39.904, mean_power=3.604e-05, power_uw=36.04, headroom_v=0.2079, input_error=-0.00021931, input_error_mv=0.21931, output_mean=0.78813
tran ss_cold_low_rc_low vdc=0.2: in_start=0.19855, in_s=1.25e-07, in_c=-2.4749e-13, out_s=1.3805e-05, out_c=-6.5574e-07, trend_s=-1.5915e-06, trend_c=2.4291e-10, out_first=0.79262, out_last=0.78436, gain_db=39.904, mean_power=3.604e-05, power_uw=36.04, headroom_v=0.2079, input_error=-0.00021931, input_error_mv=0.21931, output_mean=0.78813
tran ss_cold_high vdc=-0.2: in_start=-0.19859, in_s=1.2501e-07, in_c=-1.7691e-12, out_s=1.4181e-05, out_c=-8.9417e-07, trend_s=-1.5914e-06, trend_c=8.6493e-10, out_first=0.96819, out_last=0.95772, gain_db=39.904, mean_power=3.9469e-05, power_uw=39.469, headroom_v=0.39694, input_error=-0.00027155, input_error_mv=0.27155, output_mean=0.96252
tran ss_cold_high vdc=0.2: in_start=0.19855, in_s=1.2501e-07, in_c=-1.7691e-12, out_s=1.4181e-05, out_c=-8.9417e-07, trend_s=-1.5914e-06, trend_c=8.6493e-10, out_first=0.96819, out_last=0.95772, gain_db=39.904, mean_power=3.9469e-05, power_uw=39.469, headroom_v=0.39694, input_error=-0.00027155, input_error_mv=0.27155, output_mean=0.96252
tran ss_cold_high_rc_low vdc=-0.2: in_start=-0.19859, in_s=1.2501e-07, in_c=-1.7692e-12, out_s=1.4082e-05, out_c=-7.2129e-07, trend_s=-1.5914e-06, trend_c=8.6494e-10, out_first=0.96857, out_last=0.95874, gain_db=39.904, mean_power=4.6669e-05, power_uw=46.669, headroom_v=0.38458, input_error=-0.00026491, input_error_mv=0.26491, output_mean=0.96321
tran ss_cold_high_rc_low vdc=0.2: in_start=0.19855, in_s=1.2501e-07, in_c=-1.7692e-12, out_s=1.4082e-05, out_c=-7.2129e-07, trend_s=-1.5914e-06, trend_c=8.6494e-10, out_first=0.96857, out_last=0.95874, gain_db=39.904, mean_power=4.6669e-05, power_uw=46.669, headroom_v=0.38458, input_error=-0.00026491, input_error_mv=0.26491, output_mean=0.96321
tran ss_cold_high_rc_high vdc=-0.2: in_start=-0.19859, in_s=1.2501e-07, in_c=-1.7691e-12, out_s=1.4245e-05, out_c=-1.0799e-06, trend_s=-1.5914e-06, trend_c=8.6493e-10, out_first=0.96791, out_last=0.95696, gain_db=39.9, mean_power=3.4474e-05, power_uw=34.474, headroom_v=0.40662, input_error=-0.00027647, input_error_mv=0.27647, output_mean=0.96201
tran ss_cold_high_rc_high vdc=0.2: in_start=0.19855, in_s=1.2501e-07, in_c=-1.7691e-12, out_s=1.4245e-05, out_c=-1.0799e-06, trend_s=-1.5914e-06, trend_c=8.6493e-10, out_first=0.96791, out_last=0.95696, gain_db=39.9, mean_power=3.4474e-05, power_uw=34.474, headroom_v=0.40662, input_error=-0.00027647, input_error_mv=0.27647, output_mean=0.96201
tran ss_hot_low vdc=-0.2: in_start=-0.19851, in_s=1.25e-07, in_c=-1.1517e-13, out_s=1.3875e-05, out_c=-7.6507e-07, trend_s=-1.5915e-06, trend_c=1.2538e-10, out_first=0.79228, out_last=0.78363, gain_db=39.908, mean_power=3.6543e-05, power_uw=36.544, headroom_v=0.33529, input_error=-0.00022274, input_error_mv=0.22274, output_mean=0.7876
tran ss_hot_low vdc=0.2: in_start=0.19758, in_s=1.25e-07, in_c=-1.1517e-13, out_s=1.3875e-05, out_c=-7.6507e-07, trend_s=-1.5915e-06, trend_c=1.2538e-10, out_first=0.79228, out_last=0.78363, gain_db=39.908, mean_power=3.6543e-05, power_uw=36.544, headroom_v=0.33529, input_error=-0.00022274, input_error_mv=0.22274, output_mean=0.7876
tran ss_hot_low_rc_low vdc=-0.2: in_start=-0.19851, in_s=1.25e-07, in_c=-1.1517e-13, out_s=1.3799e-05, out_c=-5.9895e-07, trend_s=-1.5915e-06, trend_c=1.2538e-10, out_first=0.79259, out_last=0.78443, gain_db=39.909, mean_power=4.3184e-05, power_uw=43.184, headroom_v=0.32139, input_error=-0.00021762, input_error_mv=0.21762, output_mean=0.78814
tran ss_hot_low_rc_low vdc=0.2: in_start=0.19758, in_s=1.25e-07, in_c=-1.1517e-13, out_s=1.3799e-05, out_c=-5.9895e-07, trend_s=-1.5915e-06, trend_c=1.2538e-10, out_first=0.79259, out_last=0.78443, gain_db=39.909, mean_power=4.3184e-05, power_uw=43.184, headroom_v=0.32139, input_error=-0.00021762, input_error_mv=0.21762, output_mean=0.78814
tran ss_hot_low_rc_high vdc=-0.2: in_start=-0.19851, in_s=1.25e-07, in_c=-1.1517e-13, out_s=1.3922e-05, out_c=-9.4381e-07, trend_s=-1.5915e-06, trend_c=1.2538e-10, out_first=0.79206, out_last=0.78303, gain_db=39.904, mean_power=3.1933e-05, power_uw=31.933, headroom_v=0.34614, input_error=-0.00022654, input_error_mv=0.22654, output_mean=0.78719
tran ss_hot_low_rc_high vdc=0.2: in_start=0.19758, in_s=1.25e-07, in_c=-1.1517e-13, out_s=1.3922e-05, out_c=-9.4381e-07, trend_s=-1.5915e-06, trend_c=1.2538e-10, out_first=0.79206, out_last=0.78303, gain_db=39.904, mean_power=3.1933e-05, power_uw=31.933, headroom_v=0.34614, input_error=-0.00022654, input_error_mv=0.22654, output_mean=0.78719
tran ss_hot_high vdc=-0.2: in_start=-0.19851, in_s=1.2501e-07, in_c=-1.574e-12, out_s=1.4181e-05, out_c=-8.3445e-07, trend_s=-1.5914e-06, trend_c=8.1643e-10, out_first=0.96822, out_last=0.95784, gain_db=39.91, mean_power=4.6795e-05, power_uw=46.795, headroom_v=0.51245, input_error=-0.00026996, input_error_mv=0.26996, output_mean=0.96259
tran ss_hot_high vdc=0.2: in_start=0.19759, in_s=1.2501e-07, in_c=-2.0121e-12, out_s=1.4177e-05, out_c=-8.5413e-07, trend_s=-1.5914e-06, trend_c=9.1936e-10, out_first=0.96822, out_last=0.95784, gain_db=39.909, mean_power=4.6795e-05, power_uw=46.795, headroom_v=0.51245, input_error=-0.00026998, input_error_mv=0.26998, output_mean=0.96259
tran ss_hot_high_rc_low vdc=-0.2: in_start=-0.19851, in_s=1.2501e-07, in_c=-2.0121e-12, out_s=1.4078e-05, out_c=-6.9488e-07, trend_s=-1.5914e-06, trend_c=9.1936e-10, out_first=0.96859, out_last=0.95882, gain_db=39.908, mean_power=5.525e-05, power_uw=55.25, headroom_v=0.49843, input_error=-0.00026357, input_error_mv=0.26357, output_mean=0.96326
tran ss_hot_high_rc_low vdc=0.2: in_start=0.19759, in_s=1.2501e-07, in_c=-2.0121e-12, out_s=1.4078e-05, out_c=-6.9488e-07, trend_s=-1.5914e-06, trend_c=9.1936e-10, out_first=0.96859, out_last=0.95882, gain_db=39.908, mean_power=5.525e-05, power_uw=55.25, headroom_v=0.49843, input_error=-0.00026357, input_error_mv=0.26357, output_mean=0.96326
tran ss_hot_high_rc_high vdc=-0.2: in_start=-0.19851, in_s=1.2501e-07, in_c=-2.0121e-12, out_s=1.4242e-05, out_c=-1.0255e-06, trend_s=-1.5914e-06, trend_c=9.1935e-10, out_first=0.96794, out_last=0.9571, gain_db=39.906, mean_power=4.0921e-05, power_uw=40.921, headroom_v=0.52339, input_error=-0.00027475, input_error_mv=0.27475, output_mean=0.96209
tran ss_hot_high_rc_high vdc=0.2: in_start=0.19759, in_s=1.2501e-07, in_c=-2.0121e-12, out_s=1.4242e-05, out_c=-1.0255e-06, trend_s=-1.5914e-06, trend_c=9.1935e-10, out_first=0.96794, out_last=0.9571, gain_db=39.906, mean_power=4.0921e-05, power_uw=40.921, headroom_v=0.52339, input_error=-0.00027475, input_error_mv=0.27475, output_mean=0.96209
tran ff_cold_low vdc=-0.2: in_start=-0.19853, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3889e-05, out_c=-8.4386e-07, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79215, out_last=0.78333, gain_db=39.9, mean_power=3.0113e-05, power_uw=30.113, headroom_v=0.3846, input_error=-0.00022408, input_error_mv=0.22408, output_mean=0.78739
tran ff_cold_low vdc=0.2: in_start=0.19536, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3889e-05, out_c=-8.4386e-07, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79215, out_last=0.78333, gain_db=39.9, mean_power=3.0113e-05, power_uw=30.113, headroom_v=0.3846, input_error=-0.00022408, input_error_mv=0.22408, output_mean=0.78739
tran ff_cold_low_rc_low vdc=-0.2: in_start=-0.19853, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3819e-05, out_c=-6.5853e-07, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79244, out_last=0.78411, gain_db=39.903, mean_power=3.561e-05, power_uw=35.61, headroom_v=0.37236, input_error=-0.00021907, input_error_mv=0.21907, output_mean=0.78791
tran ff_cold_low_rc_low vdc=0.2: in_start=0.19536, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3819e-05, out_c=-6.5853e-07, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79244, out_last=0.78411, gain_db=39.903, mean_power=3.561e-05, power_uw=35.61, headroom_v=0.37236, input_error=-0.00021907, input_error_mv=0.21907, output_mean=0.78791
tran ff_cold_low_rc_high vdc=-0.2: in_start=-0.19853, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3929e-05, out_c=-1.0434e-06, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79194, out_last=0.78275, gain_db=39.894, mean_power=2.6296e-05, power_uw=26.296, headroom_v=0.39419, input_error=-0.0002278, input_error_mv=0.2278, output_mean=0.787
tran ff_cold_low_rc_high vdc=0.2: in_start=0.19536, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3929e-05, out_c=-1.0434e-06, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79194, out_last=0.78275, gain_db=39.894, mean_power=2.6296e-05, power_uw=26.296, headroom_v=0.39419, input_error=-0.0002278, input_error_mv=0.2278, output_mean=0.787
tran ff_cold_high vdc=-0.2: in_start=-0.19852, in_s=1.2501e-07, in_c=-6.4567e-13, out_s=1.4205e-05, out_c=-8.4941e-07, trend_s=-1.5915e-06, trend_c=4.8967e-10, out_first=0.96811, out_last=0.95755, gain_db=39.907, mean_power=3.9052e-05, power_uw=39.052, headroom_v=0.5615, input_error=-0.00027124, input_error_mv=0.27124, output_mean=0.96239
tran ff_cold_high vdc=0.2: in_start=0.19536, in_s=1.25e-07, in_c=-8.0991e-14, out_s=1.4211e-05, out_c=-8.0175e-07, trend_s=-1.5915e-06, trend_c=9.0575e-11, out_first=0.96812, out_last=0.95755, gain_db=39.907, mean_power=3.9052e-05, power_uw=39.052, headroom_v=0.5615, input_error=-0.00027121, input_error_mv=0.27121, output_mean=0.96239
tran ff_cold_high_rc_low vdc=-0.2: in_start=-0.19852, in_s=1.25e-07, in_c=-8.0993e-14, out_s=1.4117e-05, out_c=-6.2577e-07, trend_s=-1.5915e-06, trend_c=9.0576e-11, out_first=0.96848, out_last=0.95852, gain_db=39.91, mean_power=4.6119e-05, power_uw=46.119, headroom_v=0.54915, input_error=-0.00026491, input_error_mv=0.26491, output_mean=0.96305
tran ff_cold_high_rc_low vdc=0.2: in_start=0.19536, in_s=1.25e-07, in_c=-8.0993e-14, out_s=1.4117e-05, out_c=-6.2577e-07, trend_s=-1.5915e-06, trend_c=9.0576e-11, out_first=0.96848, out_last=0.95852, gain_db=39.91, mean_power=4.6119e-05, power_uw=46.119, headroom_v=0.54915, input_error=-0.00026491, input_error_mv=0.26491, output_mean=0.96305
tran ff_cold_high_rc_high vdc=-0.2: in_start=-0.19852, in_s=1.25e-07, in_c=-8.099e-14, out_s=1.427e-05, out_c=-9.9123e-07, trend_s=-1.5915e-06, trend_c=9.0574e-11, out_first=0.96785, out_last=0.95683, gain_db=39.902, mean_power=3.4141e-05, power_uw=34.141, headroom_v=0.57119, input_error=-0.0002759, input_error_mv=0.2759, output_mean=0.96191
tran ff_cold_high_rc_high vdc=0.2: in_start=0.19536, in_s=1.25e-07, in_c=-8.099e-14, out_s=1.427e-05, out_c=-9.9123e-07, trend_s=-1.5915e-06, trend_c=9.0574e-11, out_first=0.96785, out_last=0.95683, gain_db=39.902, mean_power=3.4141e-05, power_uw=34.141, headroom_v=0.57119, input_error=-0.0002759, input_error_mv=0.2759, output_mean=0.96191
tran ff_hot_low vdc=-0.2: in_start=-0.19757, in_s=1.25e-07, in_c=-2.0437e-13, out_s=1.3876e-05, out_c=-7.9146e-07, trend_s=-1.5915e-06, trend_c=2.0735e-10, out_first=0.79218, out_last=0.78348, gain_db=39.904, mean_power=3.6143e-05, power_uw=36.143, headroom_v=0.50048, input_error=-0.00022226, input_error_mv=0.22226, output_mean=0.78747
tran ff_hot_low vdc=0.2: in_start=0.18268, in_s=1.25e-07, in_c=-2.0437e-13, out_s=1.3876e-05, out_c=-7.9146e-07, trend_s=-1.5915e-06, trend_c=2.0735e-10, out_first=0.79218, out_last=0.78348, gain_db=39.904, mean_power=3.6143e-05, power_uw=36.143, headroom_v=0.50048, input_error=-0.00022226, input_error_mv=0.22226, output_mean=0.78747
tran ff_hot_low_rc_low vdc=-0.2: in_start=-0.19757, in_s=1.25e-07, in_c=-2.0437e-13, out_s=1.3803e-05, out_c=-6.2273e-07, trend_s=-1.5915e-06, trend_c=2.0735e-10, out_first=0.79247, out_last=0.78424, gain_db=39.904, mean_power=4.2668e-05, power_uw=42.668, headroom_v=0.48657, input_error=-0.00021739, input_error_mv=0.21739, output_mean=0.78799
tran ff_hot_low_rc_low vdc=0.2: in_start=0.18268, in_s=1.25e-07, in_c=-2.0437e-13, out_s=1.3803e-05, out_c=-6.2273e-07, trend_s=-1.5915e-06, trend_c=2.0735e-10, out_first=0.79247, out_last=0.78424, gain_db=39.904, mean_power=4.2668e-05, power_uw=42.668, headroom_v=0.48657, input_error=-0.00021739, input_error_mv=0.21739, output_mean=0.78799
tran ff_hot_low_rc_high vdc=-0.2: in_start=-0.19757, in_s=1.25e-07, in_c=-2.0437e-13, out_s=1.392e-05, out_c=-9.7317e-07, trend_s=-1.5915e-06, trend_c=2.0735e-10, out_first=0.79197, out_last=0.78291, gain_db=39.899, mean_power=3.1607e-05, power_uw=31.607, headroom_v=0.51135, input_error=-0.0002259, input_error_mv=0.2259, output_mean=0.78709
tran ff_hot_low_rc_high vdc=0.2: in_start=0.18268, in_s=1.25e-07, in_c=-2.0437e-13, out_s=1.392e-05, out_c=-9.7317e-07, trend_s=-1.5915e-06, trend_c=2.0735e-10, out_first=0.79197, out_last=0.78291, gain_db=39.899, mean_power=3.1607e-05, power_uw=31.607, headroom_v=0.51135, input_error=-0.0002259, input_error_mv=0.2259, output_mean=0.78709
tran ff_hot_high vdc=-0.2: in_start=-0.19756, in_s=1.2501e-07, in_c=-9.634e-13, out_s=1.4197e-05, out_c=-8.21e-07, trend_s=-1.5915e-06, trend_c=6.2591e-10, out_first=0.96815, out_last=0.95769, gain_db=39.912, mean_power=4.6302e-05, power_uw=46.302, headroom_v=0.67771, input_error=-0.00026964, input_error_mv=0.26964, output_mean=0.96248
tran ff_hot_high vdc=0.2: in_start=0.18268, in_s=1.2501e-07, in_c=-9.634e-13, out_s=1.4197e-05, out_c=-8.21e-07, trend_s=-1.5915e-06, trend_c=6.2591e-10, out_first=0.96815, out_last=0.95769, gain_db=39.912, mean_power=4.6302e-05, power_uw=46.302, headroom_v=0.67771, input_error=-0.00026964, input_error_mv=0.26964, output_mean=0.96248
tran ff_hot_high_rc_high vdc=-0.2: in_start=-0.19756, in_s=1.2501e-07, in_c=-9.6341e-13, out_s=1.4258e-05, out_c=-9.954e-07, trend_s=-1.5915e-06, trend_c=6.2591e-10, out_first=0.96789, out_last=0.95699, gain_db=39.908, mean_power=4.0525e-05, power_uw=40.525, headroom_v=0.68867, input_error=-0.00027419, input_error_mv=0.27419, output_mean=0.96201
tran ff_hot_high_rc_high vdc=0.2: in_start=0.18268, in_s=1.2501e-07, in_c=-1.9046e-12, out_s=1.4249e-05, out_c=-1.0444e-06, trend_s=-1.5914e-06, trend_c=8.9603e-10, out_first=0.96788, out_last=0.95699, gain_db=39.906, mean_power=4.0525e-05, power_uw=40.525, headroom_v=0.68867, input_error=-0.00027422, input_error_mv=0.27421, output_mean=0.96201
tran sf_cold_low vdc=-0.2: in_start=-0.19855, in_s=1.2501e-07, in_c=-2.3824e-12, out_s=1.3861e-05, out_c=-9.4348e-07, trend_s=-1.5914e-06, trend_c=9.9188e-10, out_first=0.79233, out_last=0.7836, gain_db=39.896, mean_power=3.0146e-05, power_uw=30.146, headroom_v=0.1677, input_error=-0.00022479, input_error_mv=0.22479, output_mean=0.78761
tran sf_cold_low vdc=0.2: in_start=0.19855, in_s=1.2501e-07, in_c=-2.3824e-12, out_s=1.3861e-05, out_c=-9.4348e-07, trend_s=-1.5914e-06, trend_c=9.9188e-10, out_first=0.79233, out_last=0.7836, gain_db=39.896, mean_power=3.0146e-05, power_uw=30.146, headroom_v=0.1677, input_error=-0.00022479, input_error_mv=0.22479, output_mean=0.78761
tran sf_cold_low_rc_low vdc=-0.2: in_start=-0.19855, in_s=1.2501e-07, in_c=-2.3824e-12, out_s=1.3786e-05, out_c=-7.6045e-07, trend_s=-1.5914e-06, trend_c=9.9188e-10, out_first=0.79267, out_last=0.78444, gain_db=39.898, mean_power=3.5666e-05, power_uw=35.666, headroom_v=0.15559, input_error=-0.00021949, input_error_mv=0.21949, output_mean=0.78819
tran sf_cold_low_rc_low vdc=0.2: in_start=0.19855, in_s=1.2501e-07, in_c=-2.3824e-12, out_s=1.3786e-05, out_c=-7.6045e-07, trend_s=-1.5914e-06, trend_c=9.9188e-10, out_first=0.79267, out_last=0.78444, gain_db=39.898, mean_power=3.5666e-05, power_uw=35.666, headroom_v=0.15559, input_error=-0.00021949, input_error_mv=0.21949, output_mean=0.78819
tran sf_cold_low_rc_high vdc=-0.2: in_start=-0.19855, in_s=1.2501e-07, in_c=-2.3824e-12, out_s=1.3905e-05, out_c=-1.14e-06, trend_s=-1.5914e-06, trend_c=9.9188e-10, out_first=0.79209, out_last=0.78297, gain_db=39.892, mean_power=2.6315e-05, power_uw=26.315, headroom_v=0.17718, input_error=-0.00022871, input_error_mv=0.22871, output_mean=0.78719
tran sf_cold_low_rc_high vdc=0.2: in_start=0.19855, in_s=1.2501e-07, in_c=-2.3824e-12, out_s=1.3905e-05, out_c=-1.14e-06, trend_s=-1.5914e-06, trend_c=9.9188e-10, out_first=0.79209, out_last=0.78297, gain_db=39.892, mean_power=2.6315e-05, power_uw=26.315, headroom_v=0.17718, input_error=-0.00022871, input_error_mv=0.22871, output_mean=0.78719
tran sf_cold_high vdc=-0.2: in_start=-0.19855, in_s=1.25e-07, in_c=-1.987e-14, out_s=1.4194e-05, out_c=-7.802e-07, trend_s=-1.5915e-06, trend_c=2.3265e-11, out_first=0.96822, out_last=0.95775, gain_db=39.907, mean_power=3.9119e-05, power_uw=39.119, headroom_v=0.34442, input_error=-0.00027151, input_error_mv=0.27151, output_mean=0.96254
tran sf_cold_high vdc=0.2: in_start=0.19855, in_s=1.25e-07, in_c=-1.987e-14, out_s=1.4194e-05, out_c=-7.802e-07, trend_s=-1.5915e-06, trend_c=2.3265e-11, out_first=0.96822, out_last=0.95775, gain_db=39.907, mean_power=3.9119e-05, power_uw=39.119, headroom_v=0.34442, input_error=-0.00027151, input_error_mv=0.27151, output_mean=0.96254
tran sf_cold_high_rc_low vdc=-0.2: in_start=-0.19855, in_s=1.25e-07, in_c=-1.9871e-14, out_s=1.4094e-05, out_c=-6.0674e-07, trend_s=-1.5915e-06, trend_c=2.3267e-11, out_first=0.96861, out_last=0.95878, gain_db=39.909, mean_power=4.6231e-05, power_uw=46.231, headroom_v=0.33217, input_error=-0.00026482, input_error_mv=0.26482, output_mean=0.96324
tran sf_cold_high_rc_low vdc=0.2: in_start=0.19855, in_s=1.25e-07, in_c=-1.9871e-14, out_s=1.4094e-05, out_c=-6.0674e-07, trend_s=-1.5915e-06, trend_c=2.3267e-11, out_first=0.96861, out_last=0.95878, gain_db=39.909, mean_power=4.6231e-05, power_uw=46.231, headroom_v=0.33217, input_error=-0.00026482, input_error_mv=0.26482, output_mean=0.96324
tran sf_cold_high_rc_high vdc=-0.2: in_start=-0.19855, in_s=1.25e-07, in_c=-1.987e-14, out_s=1.4259e-05, out_c=-9.6643e-07, trend_s=-1.5915e-06, trend_c=2.3264e-11, out_first=0.96793, out_last=0.95698, gain_db=39.902, mean_power=3.4182e-05, power_uw=34.182, headroom_v=0.35402, input_error=-0.00027647, input_error_mv=0.27647, output_mean=0.96202
tran sf_cold_high_rc_high vdc=0.2: in_start=0.19855, in_s=1.25e-07, in_c=-1.987e-14, out_s=1.4259e-05, out_c=-9.6643e-07, trend_s=-1.5915e-06, trend_c=2.3264e-11, out_first=0.96793, out_last=0.95698, gain_db=39.902, mean_power=3.4182e-05, power_uw=34.182, headroom_v=0.35402, input_error=-0.00027647, input_error_mv=0.27647, output_mean=0.96202
tran sf_hot_low vdc=-0.2: in_start=-0.19857, in_s=1.2501e-07, in_c=-2.2447e-12, out_s=1.3857e-05, out_c=-8.7364e-07, trend_s=-1.5914e-06, trend_c=9.6624e-10, out_first=0.79228, out_last=0.78366, gain_db=39.904, mean_power=3.6221e-05, power_uw=36.221, headroom_v=0.28275, input_error=-0.00022289, input_error_mv=0.22289, output_mean=0.78761
tran sf_hot_low vdc=0.2: in_start=0.19819, in_s=1.2501e-07, in_c=-2.2447e-12, out_s=1.3857e-05, out_c=-8.7364e-07, trend_s=-1.5914e-06, trend_c=9.6624e-10, out_first=0.79228, out_last=0.78366, gain_db=39.904, mean_power=3.6221e-05, power_uw=36.221, headroom_v=0.28275, input_error=-0.00022289, input_error_mv=0.22289, output_mean=0.78761
tran sf_hot_low_rc_low vdc=-0.2: in_start=-0.19857, in_s=1.2501e-07, in_c=-2.2447e-12, out_s=1.378e-05, out_c=-7.0683e-07, trend_s=-1.5914e-06, trend_c=9.6623e-10, out_first=0.79259, out_last=0.78447, gain_db=39.904, mean_power=4.2781e-05, power_uw=42.781, headroom_v=0.26898, input_error=-0.00021771, input_error_mv=0.21771, output_mean=0.78817
tran sf_hot_low_rc_low vdc=0.2: in_start=0.19819, in_s=1.2501e-07, in_c=-2.2447e-12, out_s=1.378e-05, out_c=-7.0683e-07, trend_s=-1.5914e-06, trend_c=9.6623e-10, out_first=0.79259, out_last=0.78447, gain_db=39.904, mean_power=4.2781e-05, power_uw=42.781, headroom_v=0.26898, input_error=-0.00021771, input_error_mv=0.21771, output_mean=0.78817
tran sf_hot_low_rc_high vdc=-0.2: in_start=-0.19857, in_s=1.2501e-07, in_c=-2.2447e-12, out_s=1.3904e-05, out_c=-1.053e-06, trend_s=-1.5914e-06, trend_c=9.6624e-10, out_first=0.79204, out_last=0.78305, gain_db=39.901, mean_power=3.1662e-05, power_uw=31.662, headroom_v=0.2935, input_error=-0.00022673, input_error_mv=0.22673, output_mean=0.7872
tran sf_hot_low_rc_high vdc=0.2: in_start=0.19819, in_s=1.2501e-07, in_c=-2.2447e-12, out_s=1.3904e-05, out_c=-1.053e-06, trend_s=-1.5914e-06, trend_c=9.6624e-10, out_first=0.79204, out_last=0.78305, gain_db=39.901, mean_power=3.1662e-05, power_uw=31.662, headroom_v=0.2935, input_error=-0.00022673, input_error_mv=0.22673, output_mean=0.7872
tran sf_hot_high vdc=-0.2: in_start=-0.19856, in_s=1.25e-07, in_c=-1.8846e-13, out_s=1.4189e-05, out_c=-7.431e-07, trend_s=-1.5915e-06, trend_c=1.936e-10, out_first=0.96825, out_last=0.95787, gain_db=39.914, mean_power=4.6409e-05, power_uw=46.409, headroom_v=0.45987, input_error=-0.00026987, input_error_mv=0.26987, output_mean=0.96262
tran sf_hot_high vdc=0.2: in_start=0.1982, in_s=1.25e-07, in_c=-1.8846e-13, out_s=1.4189e-05, out_c=-7.431e-07, trend_s=-1.5915e-06, trend_c=1.936e-10, out_first=0.96825, out_last=0.95787, gain_db=39.914, mean_power=4.6409e-05, power_uw=46.409, headroom_v=0.45987, input_error=-0.00026987, input_error_mv=0.26987, output_mean=0.96262
tran sf_hot_high_rc_low vdc=-0.2: in_start=-0.19857, in_s=1.2501e-07, in_c=-1.5369e-12, out_s=1.4077e-05, out_c=-6.7485e-07, trend_s=-1.5914e-06, trend_c=8.0666e-10, out_first=0.96861, out_last=0.95886, gain_db=39.911, mean_power=5.4767e-05, power_uw=54.767, headroom_v=0.44598, input_error=-0.00026347, input_error_mv=0.26347, output_mean=0.96329
tran sf_hot_high_rc_low vdc=0.2: in_start=0.1982, in_s=1.25e-07, in_c=-1.8846e-13, out_s=1.409e-05, out_c=-5.8324e-07, trend_s=-1.5915e-06, trend_c=1.936e-10, out_first=0.96863, out_last=0.95887, gain_db=39.915, mean_power=5.4767e-05, power_uw=54.767, headroom_v=0.44598, input_error=-0.0002634, input_error_mv=0.2634, output_mean=0.96329
tran sf_hot_high_rc_high vdc=-0.2: in_start=-0.19856, in_s=1.25e-07, in_c=-1.8846e-13, out_s=1.4255e-05, out_c=-9.15e-07, trend_s=-1.5915e-06, trend_c=1.936e-10, out_first=0.96797, out_last=0.95713, gain_db=39.91, mean_power=4.0599e-05, power_uw=40.599, headroom_v=0.47072, input_error=-0.00027468, input_error_mv=0.27469, output_mean=0.96211
tran sf_hot_high_rc_high vdc=0.2: in_start=0.1982, in_s=1.25e-07, in_c=-1.8846e-13, out_s=1.4255e-05, out_c=-9.15e-07, trend_s=-1.5915e-06, trend_c=1.936e-10, out_first=0.96797, out_last=0.95713, gain_db=39.91, mean_power=4.0599e-05, power_uw=40.599, headroom_v=0.47072, input_error=-0.00027468, input_error_mv=0.27469, output_mean=0.96211
tran fs_cold_low vdc=-0.2: in_start=-0.1983, in_s=1.2501e-07, in_c=-6.1079e-13, out_s=1.3886e-05, out_c=-8.7807e-07, trend_s=-1.5915e-06, trend_c=4.7225e-10, out_first=0.79215, out_last=0.78331, gain_db=39.898, mean_power=3.0398e-05, power_uw=30.398, headroom_v=0.44223, input_error=-0.0002241, input_error_mv=0.22409, output_mean=0.78738
tran fs_cold_low vdc=0.2: in_start=0.1915, in_s=1.2501e-07, in_c=-6.1079e-13, out_s=1.3886e-05, out_c=-8.7807e-07, trend_s=-1.5915e-06, trend_c=4.7225e-10, out_first=0.79215, out_last=0.78331, gain_db=39.898, mean_power=3.0398e-05, power_uw=30.398, headroom_v=0.44223, input_error=-0.0002241, input_error_mv=0.22409, output_mean=0.78738
tran fs_cold_low_rc_low vdc=-0.2: in_start=-0.1983, in_s=1.2501e-07, in_c=-6.1079e-13, out_s=1.3817e-05, out_c=-6.9362e-07, trend_s=-1.5915e-06, trend_c=4.7225e-10, out_first=0.79243, out_last=0.78407, gain_db=39.9, mean_power=3.5964e-05, power_uw=35.965, headroom_v=0.42987, input_error=-0.00021916, input_error_mv=0.21916, output_mean=0.78789
tran fs_cold_low_rc_low vdc=0.2: in_start=0.19151, in_s=1.2501e-07, in_c=-6.1079e-13, out_s=1.3817e-05, out_c=-6.9362e-07, trend_s=-1.5915e-06, trend_c=4.7225e-10, out_first=0.79243, out_last=0.78407, gain_db=39.9, mean_power=3.5964e-05, power_uw=35.965, headroom_v=0.42987, input_error=-0.00021916, input_error_mv=0.21916, output_mean=0.78789
tran fs_cold_low_rc_high vdc=-0.2: in_start=-0.1983, in_s=1.2501e-07, in_c=-6.1078e-13, out_s=1.3926e-05, out_c=-1.0768e-06, trend_s=-1.5915e-06, trend_c=4.7225e-10, out_first=0.79194, out_last=0.78274, gain_db=39.892, mean_power=2.6537e-05, power_uw=26.537, headroom_v=0.45191, input_error=-0.00022776, input_error_mv=0.22776, output_mean=0.78699
tran fs_cold_low_rc_high vdc=0.2: in_start=0.19148, in_s=1.2501e-07, in_c=-6.1078e-13, out_s=1.3926e-05, out_c=-1.0768e-06, trend_s=-1.5915e-06, trend_c=4.7225e-10, out_first=0.79194, out_last=0.78274, gain_db=39.892, mean_power=2.6537e-05, power_uw=26.537, headroom_v=0.45191, input_error=-0.00022776, input_error_mv=0.22776, output_mean=0.78699
tran fs_cold_high vdc=-0.2: in_start=-0.1983, in_s=1.2501e-07, in_c=-1.1886e-12, out_s=1.4206e-05, out_c=-8.8245e-07, trend_s=-1.5915e-06, trend_c=7.0453e-10, out_first=0.9681, out_last=0.95751, gain_db=39.905, mean_power=3.9394e-05, power_uw=39.394, headroom_v=0.61916, input_error=-0.00027137, input_error_mv=0.27137, output_mean=0.96237
tran fs_cold_high vdc=0.2: in_start=0.19149, in_s=1.2501e-07, in_c=-1.1886e-12, out_s=1.4206e-05, out_c=-8.8245e-07, trend_s=-1.5915e-06, trend_c=7.0453e-10, out_first=0.9681, out_last=0.95751, gain_db=39.905, mean_power=3.9394e-05, power_uw=39.394, headroom_v=0.61916, input_error=-0.00027137, input_error_mv=0.27137, output_mean=0.96237
tran fs_cold_high_rc_low vdc=-0.2: in_start=-0.1983, in_s=1.2501e-07, in_c=-1.1885e-12, out_s=1.4114e-05, out_c=-7.072e-07, trend_s=-1.5915e-06, trend_c=7.0453e-10, out_first=0.96846, out_last=0.95846, gain_db=39.907, mean_power=4.6546e-05, power_uw=46.546, headroom_v=0.60668, input_error=-0.00026516, input_error_mv=0.26516, output_mean=0.96301
tran fs_cold_high_rc_low vdc=0.2: in_start=0.19149, in_s=1.2501e-07, in_c=-1.1885e-12, out_s=1.4114e-05, out_c=-7.072e-07, trend_s=-1.5915e-06, trend_c=7.0453e-10, out_first=0.96846, out_last=0.95846, gain_db=39.907, mean_power=4.6546e-05, power_uw=46.546, headroom_v=0.60668, input_error=-0.00026516, input_error_mv=0.26516, output_mean=0.96301
tran fs_cold_high_rc_high vdc=-0.2: in_start=-0.1983, in_s=1.2501e-07, in_c=-1.1886e-12, out_s=1.4265e-05, out_c=-1.0713e-06, trend_s=-1.5915e-06, trend_c=7.0453e-10, out_first=0.96784, out_last=0.9568, gain_db=39.901, mean_power=3.4428e-05, power_uw=34.428, headroom_v=0.62893, input_error=-0.00027599, input_error_mv=0.27599, output_mean=0.9619
tran fs_cold_high_rc_high vdc=0.2: in_start=0.19149, in_s=1.2501e-07, in_c=-1.1886e-12, out_s=1.4265e-05, out_c=-1.0713e-06, trend_s=-1.5915e-06, trend_c=7.0453e-10, out_first=0.96784, out_last=0.9568, gain_db=39.901, mean_power=3.4428e-05, power_uw=34.428, headroom_v=0.62893, input_error=-0.00027599, input_error_mv=0.27599, output_mean=0.9619
tran fs_hot_low vdc=-0.2: in_start=-0.19651, in_s=1.25e-07, in_c=-4.9739e-14, out_s=1.3858e-05, out_c=-7.7799e-07, trend_s=-1.5915e-06, trend_c=5.6975e-11, out_first=0.79223, out_last=0.78353, gain_db=39.891, mean_power=3.6459e-05, power_uw=36.459, headroom_v=0.55818, input_error=-0.00022201, input_error_mv=0.22201, output_mean=0.78752
tran fs_hot_low vdc=0.2: in_start=0.17488, in_s=1.25e-07, in_c=-4.9739e-14, out_s=1.3858e-05, out_c=-7.7799e-07, trend_s=-1.5915e-06, trend_c=5.6975e-11, out_first=0.79223, out_last=0.78353, gain_db=39.891, mean_power=3.6459e-05, power_uw=36.459, headroom_v=0.55818, input_error=-0.00022201, input_error_mv=0.22201, output_mean=0.78752
tran fs_hot_low_rc_low vdc=-0.2: in_start=-0.19651, in_s=1.25e-07, in_c=-4.9739e-14, out_s=1.3782e-05, out_c=-6.0998e-07, trend_s=-1.5915e-06, trend_c=5.6975e-11, out_first=0.79252, out_last=0.78428, gain_db=39.889, mean_power=4.3061e-05, power_uw=43.061, headroom_v=0.5441, input_error=-0.00021724, input_error_mv=0.21724, output_mean=0.78803
tran fs_hot_low_rc_low vdc=0.2: in_start=0.17489, in_s=1.25e-07, in_c=-4.9739e-14, out_s=1.3782e-05, out_c=-6.0998e-07, trend_s=-1.5915e-06, trend_c=5.6975e-11, out_first=0.79252, out_last=0.78428, gain_db=39.889, mean_power=4.3061e-05, power_uw=43.061, headroom_v=0.5441, input_error=-0.00021724, input_error_mv=0.21724, output_mean=0.78803
tran fs_hot_low_rc_high vdc=-0.2: in_start=-0.1965, in_s=1.25e-07, in_c=-4.9738e-14, out_s=1.3903e-05, out_c=-9.59e-07, trend_s=-1.5915e-06, trend_c=5.6975e-11, out_first=0.79201, out_last=0.78296, gain_db=39.888, mean_power=3.1872e-05, power_uw=31.872, headroom_v=0.56916, input_error=-0.00022557, input_error_mv=0.22557, output_mean=0.78713
tran fs_hot_low_rc_high vdc=0.2: in_start=0.17488, in_s=1.25e-07, in_c=-4.9738e-14, out_s=1.3903e-05, out_c=-9.59e-07, trend_s=-1.5915e-06, trend_c=5.6975e-11, out_first=0.79201, out_last=0.78296, gain_db=39.888, mean_power=3.1872e-05, power_uw=31.872, headroom_v=0.56916, input_error=-0.00022557, input_error_mv=0.22557, output_mean=0.78713
tran fs_hot_high vdc=-0.2: in_start=-0.1965, in_s=1.2501e-07, in_c=-1.9391e-12, out_s=1.4187e-05, out_c=-8.7092e-07, trend_s=-1.5914e-06, trend_c=9.0364e-10, out_first=0.96816, out_last=0.95769, gain_db=39.906, mean_power=4.6683e-05, power_uw=46.683, headroom_v=0.73548, input_error=-0.0002695, input_error_mv=0.2695, output_mean=0.96249
tran fs_hot_high vdc=0.2: in_start=0.17484, in_s=1.2501e-07, in_c=-1.9391e-12, out_s=1.4187e-05, out_c=-8.7092e-07, trend_s=-1.5914e-06, trend_c=9.0364e-10, out_first=0.96816, out_last=0.95769, gain_db=39.906, mean_power=4.6683e-05, power_uw=46.683, headroom_v=0.73548, input_error=-0.0002695, input_error_mv=0.2695, output_mean=0.96249
tran fs_hot_high_rc_low vdc=-0.2: in_start=-0.19651, in_s=1.2501e-07, in_c=-1.9391e-12, out_s=1.4095e-05, out_c=-7.0954e-07, trend_s=-1.5914e-06, trend_c=9.0364e-10, out_first=0.9685, out_last=0.95861, gain_db=39.906, mean_power=5.5083e-05, power_uw=55.083, headroom_v=0.7213, input_error=-0.00026353, input_error_mv=0.26353, output_mean=0.96311
tran fs_hot_high_rc_low vdc=0.2: in_start=0.17484, in_s=1.2501e-07, in_c=-1.9391e-12, out_s=1.4095e-05, out_c=-7.0954e-07, trend_s=-1.5914e-06, trend_c=9.0364e-10, out_first=0.9685, out_last=0.95861, gain_db=39.906, mean_power=5.5083e-05, power_uw=55.083, headroom_v=0.7213, input_error=-0.00026353, input_error_mv=0.26353, output_mean=0.96311
tran fs_hot_high_rc_high vdc=-0.2: in_start=-0.1965, in_s=1.2501e-07, in_c=-1.9391e-12, out_s=1.4246e-05, out_c=-1.0448e-06, trend_s=-1.5914e-06, trend_c=9.0364e-10, out_first=0.9679, out_last=0.957, gain_db=39.904, mean_power=4.0844e-05, power_uw=40.844, headroom_v=0.74655, input_error=-0.00027396, input_error_mv=0.27396, output_mean=0.96203
tran fs_hot_high_rc_high vdc=0.2: in_start=0.17484, in_s=1.2501e-07, in_c=-1.9391e-12, out_s=1.4246e-05, out_c=-1.0448e-06, trend_s=-1.5914e-06, trend_c=9.0364e-10, out_first=0.9679, out_last=0.957, gain_db=39.904, mean_power=4.0844e-05, power_uw=40.844, headroom_v=0.74655, input_error=-0.00027396, input_error_mv=0.27396, output_mean=0.96203
tran tt: in_start=1.483e-05, in_s=1.2501e-07, in_c=-2.0375e-12, out_s=1.4028e-05, out_c=-8.9883e-07, trend_s=-1.5914e-06, trend_c=9.247e-10, out_first=0.88016, out_last=0.87056, gain_db=39.903, mean_power=3.7292e-05, power_uw=37.292, headroom_v=0.43649, input_error=-0.00024726, input_error_mv=0.24726, output_mean=0.87497
tran ss_cold: in_start=1.3854e-05, in_s=1.25e-07, in_c=-2.475e-13, out_s=1.3924e-05, out_c=-1.034e-06, trend_s=-1.5915e-06, trend_c=2.4291e-10, out_first=0.79207, out_last=0.78293, gain_db=39.895, mean_power=2.6566e-05, power_uw=26.566, headroom_v=0.22971, input_error=-0.00022847, input_error_mv=0.22847, output_mean=0.78715
tran ff_hot: in_start=1.7452e-05, in_s=1.2501e-07, in_c=-9.634e-13, out_s=1.4103e-05, out_c=-6.5908e-07, trend_s=-1.5915e-06, trend_c=6.2591e-10, out_first=0.9685, out_last=0.95863, gain_db=39.912, mean_power=5.4607e-05, power_uw=54.607, headroom_v=0.66368, input_error=-0.00026356, input_error_mv=0.26355, output_mean=0.96312
tran sf: in_start=1.5711e-05, in_s=1.25e-07, in_c=-1.4908e-13, out_s=1.4036e-05, out_c=-7.847e-07, trend_s=-1.5915e-06, trend_c=1.5798e-10, out_first=0.88025, out_last=0.87068, gain_db=39.908, mean_power=3.7164e-05, power_uw=37.164, headroom_v=0.30144, input_error=-0.00024743, input_error_mv=0.24743, output_mean=0.87507
tran fs: in_start=1.4178e-05, in_s=1.2501e-07, in_c=-1.9717e-12, out_s=1.4036e-05, out_c=-9.0595e-07, trend_s=-1.5914e-06, trend_c=9.1073e-10, out_first=0.88012, out_last=0.87045, gain_db=39.901, mean_power=3.7418e-05, power_uw=37.418, headroom_v=0.57657, input_error=-0.00024713, input_error_mv=0.24713, output_mean=0.87489
tran tt_cold_low: in_start=1.3319e-05, in_s=1.25e-07, in_c=-8.5306e-14, out_s=1.3885e-05, out_c=-8.3493e-07, trend_s=-1.5915e-06, trend_c=9.5079e-11, out_first=0.79222, out_last=0.78342, gain_db=39.901, mean_power=3.0278e-05, power_uw=30.278, headroom_v=0.30242, input_error=-0.0002243, input_error_mv=0.2243, output_mean=0.78746
tran tt_cold_low_rc_low: in_start=1.3224e-05, in_s=1.25e-07, in_c=-8.5418e-14, out_s=1.3812e-05, out_c=-6.5107e-07, trend_s=-1.5915e-06, trend_c=9.5195e-11, out_first=0.79252, out_last=0.78422, gain_db=39.904, mean_power=3.5824e-05, power_uw=35.824, headroom_v=0.29019, input_error=-0.00021916, input_error_mv=0.21916, output_mean=0.788
tran tt_cold_low_rc_high: in_start=1.3395e-05, in_s=1.25e-07, in_c=-8.5228e-14, out_s=1.3927e-05, out_c=-1.0327e-06, trend_s=-1.5915e-06, trend_c=9.4997e-11, out_first=0.79199, out_last=0.78283, gain_db=39.895, mean_power=2.6431e-05, power_uw=26.431, headroom_v=0.312, input_error=-0.00022811, input_error_mv=0.22811, output_mean=0.78706
tran tt_cold_high: in_start=1.6046e-05, in_s=1.2501e-07, in_c=-1.0762e-12, out_s=1.4194e-05, out_c=-8.6773e-07, trend_s=-1.5915e-06, trend_c=6.6678e-10, out_first=0.96815, out_last=0.95764, gain_db=39.906, mean_power=3.9257e-05, power_uw=39.257, headroom_v=0.47929, input_error=-0.00027137, input_error_mv=0.27137, output_mean=0.96245
tran tt_cold_high_rc_low: in_start=1.5936e-05, in_s=1.2501e-07, in_c=-1.0762e-12, out_s=1.4097e-05, out_c=-6.9328e-07, trend_s=-1.5915e-06, trend_c=6.6678e-10, out_first=0.96852, out_last=0.95863, gain_db=39.907, mean_power=4.6389e-05, power_uw=46.389, headroom_v=0.46694, input_error=-0.00026489, input_error_mv=0.26489, output_mean=0.96313
tran tt_cold_high_rc_high: in_start=1.6141e-05, in_s=1.2501e-07, in_c=-1.0762e-12, out_s=1.4256e-05, out_c=-1.0554e-06, trend_s=-1.5915e-06, trend_c=6.6679e-10, out_first=0.96787, out_last=0.95689, gain_db=39.901, mean_power=3.4305e-05, power_uw=34.305, headroom_v=0.48897, input_error=-0.00027617, input_error_mv=0.27618, output_mean=0.96196
tran tt_hot_low: in_start=1.4041e-05, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3878e-05, out_c=-7.7151e-07, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79223, out_last=0.78354, gain_db=39.906, mean_power=3.6342e-05, power_uw=36.342, headroom_v=0.41795, input_error=-0.00022251, input_error_mv=0.22251, output_mean=0.78753
tran tt_hot_low_rc_low: in_start=1.3947e-05, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3803e-05, out_c=-6.041e-07, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79252, out_last=0.78432, gain_db=39.907, mean_power=4.2924e-05, power_uw=42.923, headroom_v=0.40404, input_error=-0.00021751, input_error_mv=0.21751, output_mean=0.78805
tran tt_hot_low_rc_high: in_start=1.403e-05, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3923e-05, out_c=-9.5172e-07, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79201, out_last=0.78296, gain_db=39.902, mean_power=3.1768e-05, power_uw=31.768, headroom_v=0.4288, input_error=-0.00022623, input_error_mv=0.22623, output_mean=0.78713
tran tt_hot_high: in_start=1.6772e-05, in_s=1.25e-07, in_c=-1.2756e-13, out_s=1.42e-05, out_c=-7.4536e-07, trend_s=-1.5915e-06, trend_c=1.3751e-10, out_first=0.9682, out_last=0.95776, gain_db=39.913, mean_power=4.6545e-05, power_uw=46.545, headroom_v=0.59514, input_error=-0.00026975, input_error_mv=0.26975, output_mean=0.96254
tran tt_hot_high_rc_low: in_start=1.6665e-05, in_s=1.25e-07, in_c=-1.2756e-13, out_s=1.4104e-05, out_c=-5.8476e-07, trend_s=-1.5915e-06, trend_c=1.3751e-10, out_first=0.96856, out_last=0.95872, gain_db=39.914, mean_power=5.4924e-05, power_uw=54.924, headroom_v=0.58112, input_error=-0.0002635, input_error_mv=0.2635, output_mean=0.96319
tran tt_hot_high_rc_high: in_start=1.6835e-05, in_s=1.25e-07, in_c=-1.2756e-13, out_s=1.4263e-05, out_c=-9.1821e-07, trend_s=-1.5915e-06, trend_c=1.3751e-10, out_first=0.96794, out_last=0.95704, gain_db=39.91, mean_power=4.0721e-05, power_uw=40.721, headroom_v=0.60609, input_error=-0.00027441, input_error_mv=0.27441, output_mean=0.96205
tran ss_cold_low: in_start=1.3776e-05, in_s=1.25e-07, in_c=-2.4749e-13, out_s=1.388e-05, out_c=-8.381e-07, trend_s=-1.5915e-06, trend_c=2.4291e-10, out_first=0.7923, out_last=0.78354, gain_db=39.901, mean_power=3.0445e-05, power_uw=30.445, headroom_v=0.22013, input_error=-0.00022458, input_error_mv=0.22458, output_mean=0.78756
tran ss_cold_low_rc_low: in_start=1.3677e-05, in_s=1.25e-07, in_c=-2.4749e-13, out_s=1.3805e-05, out_c=-6.5574e-07, trend_s=-1.5915e-06, trend_c=2.4291e-10, out_first=0.79262, out_last=0.78436, gain_db=39.904, mean_power=3.604e-05, power_uw=36.04, headroom_v=0.2079, input_error=-0.00021931, input_error_mv=0.21931, output_mean=0.78813
tran ss_cold_high: in_start=1.6575e-05, in_s=1.2501e-07, in_c=-1.7691e-12, out_s=1.4181e-05, out_c=-8.9418e-07, trend_s=-1.5914e-06, trend_c=8.6493e-10, out_first=0.96819, out_last=0.95772, gain_db=39.904, mean_power=3.9469e-05, power_uw=39.469, headroom_v=0.39694, input_error=-0.00027155, input_error_mv=0.27155, output_mean=0.96252
tran ss_cold_high_rc_low: in_start=1.6453e-05, in_s=1.2501e-07, in_c=-1.7692e-12, out_s=1.4082e-05, out_c=-7.2129e-07, trend_s=-1.5914e-06, trend_c=8.6494e-10, out_first=0.96857, out_last=0.95874, gain_db=39.904, mean_power=4.6669e-05, power_uw=46.669, headroom_v=0.38458, input_error=-0.00026491, input_error_mv=0.26491, output_mean=0.96321
tran ss_cold_high_rc_high: in_start=1.6677e-05, in_s=1.2501e-07, in_c=-1.7691e-12, out_s=1.4245e-05, out_c=-1.0799e-06, trend_s=-1.5914e-06, trend_c=8.6493e-10, out_first=0.96791, out_last=0.95696, gain_db=39.9, mean_power=3.4474e-05, power_uw=34.474, headroom_v=0.40662, input_error=-0.00027647, input_error_mv=0.27647, output_mean=0.96201
tran ss_hot_low: in_start=1.4231e-05, in_s=1.25e-07, in_c=-1.1517e-13, out_s=1.3875e-05, out_c=-7.6507e-07, trend_s=-1.5915e-06, trend_c=1.2538e-10, out_first=0.79228, out_last=0.78363, gain_db=39.908, mean_power=3.6543e-05, power_uw=36.544, headroom_v=0.33529, input_error=-0.00022274, input_error_mv=0.22274, output_mean=0.7876
tran ss_hot_low_rc_low: in_start=1.4145e-05, in_s=1.25e-07, in_c=-1.1517e-13, out_s=1.3799e-05, out_c=-5.9895e-07, trend_s=-1.5915e-06, trend_c=1.2538e-10, out_first=0.79259, out_last=0.78443, gain_db=39.909, mean_power=4.3184e-05, power_uw=43.184, headroom_v=0.32139, input_error=-0.00021762, input_error_mv=0.21762, output_mean=0.78814
tran ss_hot_low_rc_high: in_start=1.4269e-05, in_s=1.25e-07, in_c=-1.1517e-13, out_s=1.3922e-05, out_c=-9.4383e-07, trend_s=-1.5915e-06, trend_c=1.2538e-10, out_first=0.79206, out_last=0.78303, gain_db=39.904, mean_power=3.1933e-05, power_uw=31.933, headroom_v=0.34614, input_error=-0.00022654, input_error_mv=0.22654, output_mean=0.78719
tran ss_hot_high: in_start=1.6997e-05, in_s=1.2501e-07, in_c=-2.0121e-12, out_s=1.4177e-05, out_c=-8.5413e-07, trend_s=-1.5914e-06, trend_c=9.1936e-10, out_first=0.96822, out_last=0.95784, gain_db=39.909, mean_power=4.6795e-05, power_uw=46.795, headroom_v=0.51245, input_error=-0.00026998, input_error_mv=0.26998, output_mean=0.96259
tran ss_hot_high_rc_low: in_start=1.6898e-05, in_s=1.2501e-07, in_c=-2.0121e-12, out_s=1.4078e-05, out_c=-6.9488e-07, trend_s=-1.5914e-06, trend_c=9.1936e-10, out_first=0.96859, out_last=0.95882, gain_db=39.908, mean_power=5.525e-05, power_uw=55.25, headroom_v=0.49843, input_error=-0.00026357, input_error_mv=0.26357, output_mean=0.96326
tran ss_hot_high_rc_high: in_start=1.7044e-05, in_s=1.2501e-07, in_c=-2.0121e-12, out_s=1.4242e-05, out_c=-1.0255e-06, trend_s=-1.5914e-06, trend_c=9.1935e-10, out_first=0.96794, out_last=0.9571, gain_db=39.906, mean_power=4.0921e-05, power_uw=40.921, headroom_v=0.52339, input_error=-0.00027475, input_error_mv=0.27475, output_mean=0.96209
tran ff_cold_low: in_start=1.2888e-05, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3889e-05, out_c=-8.4386e-07, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79215, out_last=0.78333, gain_db=39.9, mean_power=3.0113e-05, power_uw=30.113, headroom_v=0.3846, input_error=-0.00022408, input_error_mv=0.22408, output_mean=0.78739
tran ff_cold_low_rc_low: in_start=1.2777e-05, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3819e-05, out_c=-6.5853e-07, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79244, out_last=0.78411, gain_db=39.903, mean_power=3.561e-05, power_uw=35.61, headroom_v=0.37236, input_error=-0.00021907, input_error_mv=0.21907, output_mean=0.78791
tran ff_cold_low_rc_high: in_start=1.293e-05, in_s=1.25e-07, in_c=-7.3149e-14, out_s=1.3929e-05, out_c=-1.0434e-06, trend_s=-1.5915e-06, trend_c=8.2304e-11, out_first=0.79194, out_last=0.78275, gain_db=39.894, mean_power=2.6296e-05, power_uw=26.296, headroom_v=0.39419, input_error=-0.0002278, input_error_mv=0.2278, output_mean=0.787
tran ff_cold_high: in_start=1.5485e-05, in_s=1.25e-07, in_c=-8.0991e-14, out_s=1.4211e-05, out_c=-8.0175e-07, trend_s=-1.5915e-06, trend_c=9.0575e-11, out_first=0.96812, out_last=0.95755, gain_db=39.907, mean_power=3.9052e-05, power_uw=39.052, headroom_v=0.5615, input_error=-0.00027121, input_error_mv=0.27121, output_mean=0.96239
tran ff_cold_high_rc_low: in_start=1.5378e-05, in_s=1.25e-07, in_c=-8.0993e-14, out_s=1.4117e-05, out_c=-6.2577e-07, trend_s=-1.5915e-06, trend_c=9.0576e-11, out_first=0.96848, out_last=0.95852, gain_db=39.91, mean_power=4.6119e-05, power_uw=46.119, headroom_v=0.54915, input_error=-0.00026491, input_error_mv=0.26491, output_mean=0.96305
tran ff_cold_high_rc_high: in_start=1.553e-05, in_s=1.25e-07, in_c=-8.099e-14, out_s=1.427e-05, out_c=-9.9123e-07, trend_s=-1.5915e-06, trend_c=9.0574e-11, out_first=0.96785, out_last=0.95683, gain_db=39.902, mean_power=3.4141e-05, power_uw=34.141, headroom_v=0.57119, input_error=-0.0002759, input_error_mv=0.2759, output_mean=0.96191
tran ff_hot_low: in_start=1.4821e-05, in_s=1.25e-07, in_c=-2.0437e-13, out_s=1.3876e-05, out_c=-7.9146e-07, trend_s=-1.5915e-06, trend_c=2.0735e-10, out_first=0.79218, out_last=0.78348, gain_db=39.904, mean_power=3.6143e-05, power_uw=36.143, headroom_v=0.50048, input_error=-0.00022226, input_error_mv=0.22226, output_mean=0.78747
tran ff_hot_low_rc_low: in_start=1.4678e-05, in_s=1.25e-07, in_c=-2.0437e-13, out_s=1.3803e-05, out_c=-6.2273e-07, trend_s=-1.5915e-06, trend_c=2.0735e-10, out_first=0.79247, out_last=0.78424, gain_db=39.904, mean_power=4.2668e-05, power_uw=42.668, headroom_v=0.48657, input_error=-0.00021739, input_error_mv=0.21739, output_mean=0.78799
tran ff_hot_low_rc_high: in_start=1.5128e-05, in_s=1.25e-07, in_c=-2.0437e-13, out_s=1.392e-05, out_c=-9.7317e-07, trend_s=-1.5915e-06, trend_c=2.0735e-10, out_first=0.79197, out_last=0.78291, gain_db=39.899, mean_power=3.1607e-05, power_uw=31.607, headroom_v=0.51135, input_error=-0.0002259, input_error_mv=0.2259, output_mean=0.78709
tran ff_hot_high: in_start=1.7677e-05, in_s=1.2501e-07, in_c=-9.634e-13, out_s=1.4197e-05, out_c=-8.21e-07, trend_s=-1.5915e-06, trend_c=6.2591e-10, out_first=0.96815, out_last=0.95769, gain_db=39.912, mean_power=4.6302e-05, power_uw=46.302, headroom_v=0.67771, input_error=-0.00026964, input_error_mv=0.26964, output_mean=0.96248
tran ff_hot_high_rc_high: in_start=1.7697e-05, in_s=1.2501e-07, in_c=-9.6341e-13, out_s=1.4258e-05, out_c=-9.954e-07, trend_s=-1.5915e-06, trend_c=6.2591e-10, out_first=0.96789, out_last=0.95699, gain_db=39.908, mean_power=4.0525e-05, power_uw=40.525, headroom_v=0.68867, input_error=-0.00027419, input_error_mv=0.27419, output_mean=0.96201
tran sf_cold_low: in_start=1.4221e-05, in_s=1.2501e-07, in_c=-2.3824e-12, out_s=1.3861e-05, out_c=-9.4348e-07, trend_s=-1.5914e-06, trend_c=9.9188e-10, out_first=0.79233, out_last=0.7836, gain_db=39.896, mean_power=3.0146e-05, power_uw=30.146, headroom_v=0.1677, input_error=-0.00022479, input_error_mv=0.22479, output_mean=0.78761
tran sf_cold_low_rc_low: in_start=1.4073e-05, in_s=1.2501e-07, in_c=-2.3824e-12, out_s=1.3786e-05, out_c=-7.6045e-07, trend_s=-1.5914e-06, trend_c=9.9188e-10, out_first=0.79267, out_last=0.78444, gain_db=39.898, mean_power=3.5666e-05, power_uw=35.666, headroom_v=0.15559, input_error=-0.00021949, input_error_mv=0.21949, output_mean=0.78819
tran sf_cold_low_rc_high: in_start=1.423e-05, in_s=1.2501e-07, in_c=-2.3824e-12, out_s=1.3905e-05, out_c=-1.14e-06, trend_s=-1.5914e-06, trend_c=9.9188e-10, out_first=0.79209, out_last=0.78297, gain_db=39.892, mean_power=2.6315e-05, power_uw=26.315, headroom_v=0.17718, input_error=-0.00022871, input_error_mv=0.22871, output_mean=0.78719
tran sf_cold_high: in_start=1.7035e-05, in_s=1.25e-07, in_c=-1.987e-14, out_s=1.4194e-05, out_c=-7.802e-07, trend_s=-1.5915e-06, trend_c=2.3265e-11, out_first=0.96822, out_last=0.95775, gain_db=39.907, mean_power=3.9119e-05, power_uw=39.119, headroom_v=0.34442, input_error=-0.00027151, input_error_mv=0.27151, output_mean=0.96254
tran sf_cold_high_rc_low: in_start=1.6857e-05, in_s=1.25e-07, in_c=-1.9871e-14, out_s=1.4094e-05, out_c=-6.0674e-07, trend_s=-1.5915e-06, trend_c=2.3267e-11, out_first=0.96861, out_last=0.95878, gain_db=39.909, mean_power=4.6231e-05, power_uw=46.231, headroom_v=0.33217, input_error=-0.00026482, input_error_mv=0.26482, output_mean=0.96324
tran sf_cold_high_rc_high: in_start=1.7125e-05, in_s=1.25e-07, in_c=-1.987e-14, out_s=1.4259e-05, out_c=-9.6643e-07, trend_s=-1.5915e-06, trend_c=2.3264e-11, out_first=0.96793, out_last=0.95698, gain_db=39.902, mean_power=3.4182e-05, power_uw=34.182, headroom_v=0.35402, input_error=-0.00027647, input_error_mv=0.27647, output_mean=0.96202
tran sf_hot_low: in_start=1.4527e-05, in_s=1.2501e-07, in_c=-2.2447e-12, out_s=1.3857e-05, out_c=-8.7364e-07, trend_s=-1.5914e-06, trend_c=9.6624e-10, out_first=0.79228, out_last=0.78366, gain_db=39.904, mean_power=3.6221e-05, power_uw=36.221, headroom_v=0.28275, input_error=-0.00022289, input_error_mv=0.22289, output_mean=0.78761
tran sf_hot_low_rc_low: in_start=1.4508e-05, in_s=1.2501e-07, in_c=-2.2447e-12, out_s=1.378e-05, out_c=-7.0683e-07, trend_s=-1.5914e-06, trend_c=9.6623e-10, out_first=0.79259, out_last=0.78447, gain_db=39.904, mean_power=4.2781e-05, power_uw=42.781, headroom_v=0.26898, input_error=-0.00021771, input_error_mv=0.21771, output_mean=0.78817
tran sf_hot_low_rc_high: in_start=1.4598e-05, in_s=1.2501e-07, in_c=-2.2447e-12, out_s=1.3904e-05, out_c=-1.053e-06, trend_s=-1.5914e-06, trend_c=9.6624e-10, out_first=0.79204, out_last=0.78305, gain_db=39.901, mean_power=3.1662e-05, power_uw=31.662, headroom_v=0.2935, input_error=-0.00022673, input_error_mv=0.22673, output_mean=0.7872
tran sf_hot_high: in_start=1.7402e-05, in_s=1.25e-07, in_c=-1.8846e-13, out_s=1.4189e-05, out_c=-7.431e-07, trend_s=-1.5915e-06, trend_c=1.936e-10, out_first=0.96825, out_last=0.95787, gain_db=39.914, mean_power=4.6409e-05, power_uw=46.409, headroom_v=0.45987, input_error=-0.00026987, input_error_mv=0.26987, output_mean=0.96262
tran sf_hot_high_rc_low: in_start=1.7288e-05, in_s=1.25e-07, in_c=-1.8846e-13, out_s=1.409e-05, out_c=-5.8324e-07, trend_s=-1.5915e-06, trend_c=1.936e-10, out_first=0.96863, out_last=0.95887, gain_db=39.915, mean_power=5.4767e-05, power_uw=54.767, headroom_v=0.44598, input_error=-0.0002634, input_error_mv=0.2634, output_mean=0.96329
tran sf_hot_high_rc_high: in_start=1.7437e-05, in_s=1.25e-07, in_c=-1.8846e-13, out_s=1.4255e-05, out_c=-9.15e-07, trend_s=-1.5915e-06, trend_c=1.936e-10, out_first=0.96797, out_last=0.95713, gain_db=39.91, mean_power=4.0599e-05, power_uw=40.599, headroom_v=0.47072, input_error=-0.00027468, input_error_mv=0.27469, output_mean=0.96211
tran fs_cold_low: in_start=1.2511e-05, in_s=1.2501e-07, in_c=-6.1079e-13, out_s=1.3886e-05, out_c=-8.7807e-07, trend_s=-1.5915e-06, trend_c=4.7225e-10, out_first=0.79215, out_last=0.78331, gain_db=39.898, mean_power=3.0398e-05, power_uw=30.398, headroom_v=0.44223, input_error=-0.0002241, input_error_mv=0.22409, output_mean=0.78738
tran fs_cold_low_rc_low: in_start=1.2416e-05, in_s=1.2501e-07, in_c=-6.1079e-13, out_s=1.3817e-05, out_c=-6.9362e-07, trend_s=-1.5915e-06, trend_c=4.7225e-10, out_first=0.79243, out_last=0.78407, gain_db=39.9, mean_power=3.5964e-05, power_uw=35.965, headroom_v=0.42987, input_error=-0.00021916, input_error_mv=0.21916, output_mean=0.78789
tran fs_cold_low_rc_high: in_start=1.2594e-05, in_s=1.2501e-07, in_c=-6.1078e-13, out_s=1.3926e-05, out_c=-1.0768e-06, trend_s=-1.5915e-06, trend_c=4.7225e-10, out_first=0.79194, out_last=0.78274, gain_db=39.892, mean_power=2.6537e-05, power_uw=26.537, headroom_v=0.45191, input_error=-0.00022776, input_error_mv=0.22776, output_mean=0.78699
tran fs_cold_high: in_start=1.5077e-05, in_s=1.2501e-07, in_c=-1.1886e-12, out_s=1.4206e-05, out_c=-8.8245e-07, trend_s=-1.5915e-06, trend_c=7.0453e-10, out_first=0.9681, out_last=0.95751, gain_db=39.905, mean_power=3.9394e-05, power_uw=39.394, headroom_v=0.61916, input_error=-0.00027137, input_error_mv=0.27137, output_mean=0.96237
tran fs_cold_high_rc_low: in_start=1.4969e-05, in_s=1.2501e-07, in_c=-1.1885e-12, out_s=1.4114e-05, out_c=-7.072e-07, trend_s=-1.5915e-06, trend_c=7.0453e-10, out_first=0.96846, out_last=0.95846, gain_db=39.907, mean_power=4.6546e-05, power_uw=46.546, headroom_v=0.60668, input_error=-0.00026516, input_error_mv=0.26516, output_mean=0.96301
tran fs_cold_high_rc_high: in_start=1.5167e-05, in_s=1.2501e-07, in_c=-1.1886e-12, out_s=1.4265e-05, out_c=-1.0713e-06, trend_s=-1.5915e-06, trend_c=7.0453e-10, out_first=0.96784, out_last=0.9568, gain_db=39.901, mean_power=3.4428e-05, power_uw=34.428, headroom_v=0.62893, input_error=-0.00027599, input_error_mv=0.27599, output_mean=0.9619
tran fs_hot_low: in_start=1.6124e-05, in_s=1.25e-07, in_c=-4.9739e-14, out_s=1.3858e-05, out_c=-7.7799e-07, trend_s=-1.5915e-06, trend_c=5.6975e-11, out_first=0.79223, out_last=0.78353, gain_db=39.891, mean_power=3.6459e-05, power_uw=36.459, headroom_v=0.55818, input_error=-0.00022201, input_error_mv=0.22201, output_mean=0.78752
tran fs_hot_low_rc_low: in_start=1.5848e-05, in_s=1.25e-07, in_c=-4.9739e-14, out_s=1.3782e-05, out_c=-6.0998e-07, trend_s=-1.5915e-06, trend_c=5.6975e-11, out_first=0.79252, out_last=0.78428, gain_db=39.889, mean_power=4.3061e-05, power_uw=43.061, headroom_v=0.5441, input_error=-0.00021724, input_error_mv=0.21724, output_mean=0.78803
tran fs_hot_low_rc_high: in_start=1.666e-05, in_s=1.25e-07, in_c=-4.9738e-14, out_s=1.3903e-05, out_c=-9.59e-07, trend_s=-1.5915e-06, trend_c=5.6975e-11, out_first=0.79201, out_last=0.78296, gain_db=39.888, mean_power=3.1872e-05, power_uw=31.872, headroom_v=0.56916, input_error=-0.00022557, input_error_mv=0.22557, output_mean=0.78713
tran fs_hot_high: in_start=1.8912e-05, in_s=1.2501e-07, in_c=-1.9391e-12, out_s=1.4187e-05, out_c=-8.7093e-07, trend_s=-1.5914e-06, trend_c=9.0364e-10, out_first=0.96816, out_last=0.95769, gain_db=39.906, mean_power=4.6683e-05, power_uw=46.683, headroom_v=0.73548, input_error=-0.0002695, input_error_mv=0.2695, output_mean=0.96249
tran fs_hot_high_rc_low: in_start=1.8477e-05, in_s=1.2501e-07, in_c=-1.9391e-12, out_s=1.4095e-05, out_c=-7.0954e-07, trend_s=-1.5914e-06, trend_c=9.0364e-10, out_first=0.9685, out_last=0.95861, gain_db=39.906, mean_power=5.5083e-05, power_uw=55.083, headroom_v=0.7213, input_error=-0.00026353, input_error_mv=0.26353, output_mean=0.96311
tran fs_hot_high_rc_high: in_start=1.9209e-05, in_s=1.2501e-07, in_c=-1.9391e-12, out_s=1.4246e-05, out_c=-1.0448e-06, trend_s=-1.5914e-06, trend_c=9.0364e-10, out_first=0.9679, out_last=0.957, gain_db=39.904, mean_power=4.0844e-05, power_uw=40.844, headroom_v=0.74655, input_error=-0.00027396, input_error_mv=0.27396, output_mean=0.96203
row function_typical, met: 39.9032 dB (at least 39.3, at most 40.7) at tt vdc=-0.2; 2 values from 39.903 to 39.903
row function, met: 39.8878 dB (at least 39.3, at most 40.7) at fs_hot_low_rc_high vdc=-0.2; 126 values from 39.888 to 39.915
row power, met: 37.2918 uW (at most 60) at tt
row tail_headroom, met: 0.1555878 V (at least 0.15) at sf_cold_low_rc_low; 63 values from 0.15559 to 0.74655
row settled_after_release, met: 0.27647 mV (at most 1) at ss_cold_high_rc_high; 63 values from 0.21724 to 0.27647
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.tran/spec
```
