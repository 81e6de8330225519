# The LFP variant under mismatch

Written by make lfp-mismatch, which copies what the commands below printed.

```
$ signoff sim sweeps/lfp_mismatch.toml lfp_ripple --corner ss_cold --samples 30
lfp_ripple ss_cold: integrator_final=0.41195, error_peak=0.0097995, settle_time=0.00026336, loop_settle_us=263.36, period_mean=0.80811..0.80811, period_max=0.80825..0.80826, period_min=0.80801..0.80801, out_mvpp=0.2445
lfp_ripple ss_cold mismatch: integrator_final=0.40469..0.41931(sigma 0.00361), error_peak=0.00025033..0.024931(sigma 0.00717), settle_time=none, loop_settle_us=0..380.57(sigma 124), period_mean=0.75545..0.83887(sigma 0.0167), period_max=0.75575..0.83926(sigma 0.0167), period_min=0.75526..0.83852(sigma 0.0167), out_mvpp=0.3806..2.1339(sigma 0.452)
row lfp_ripple, met on the schematic: 0.2445 mVpp (at most 4) at ss_cold
row lfp_ripple_mismatch, met on the schematic: 2.1339 mVpp (at most 4) at ss_cold sample 27; 30 values from 0.3806 to 2.1339
row lfp_ripple_mismatch_extremes, met on the schematic: 2.1339 mVpp (at most 4) at ss_cold sample 27; 30 values from 0.3806 to 2.1339
row ripple_each, met on the schematic: 2.1339 mVpp (at most 4) at ss_cold sample 27; 30 values from 0.3806 to 2.1339
row ripple_mean, measured on the schematic: 0.91543 mVpp (no limit) at ss_cold, mean of 30 samples
Not a sign-off. Schematic of mudprobe_chopclk, mudprobe_clamp_lfp, mudprobe_chopamp; runs in build/signoff/lfp_mismatch.sim.lfp_ripple/spec
```

```
$ signoff sim sweeps/lfp_mismatch.toml lfp_ripple --corner ff_hot --samples 30
lfp_ripple ff_hot: integrator_final=0.27893, error_peak=0.011232, settle_time=0.00039305, loop_settle_us=393.05, period_mean=0.98329..0.9833, period_max=0.98355..0.98356, period_min=0.98306..0.98307, out_mvpp=0.4946
lfp_ripple ff_hot mismatch: integrator_final=0.26539..0.29097(sigma 0.00602), error_peak=0.00035898..0.029252(sigma 0.00783), settle_time=none, loop_settle_us=0..530.9(sigma 172), period_mean=0.9309..1.0136(sigma 0.0165), period_max=0.9315..1.0141(sigma 0.0164), period_min=0.93036..1.0131(sigma 0.0165), out_mvpp=0.4687..1.9943(sigma 0.429)
row lfp_ripple, met on the schematic: 0.4946 mVpp (at most 4) at ff_hot
row lfp_ripple_mismatch, met on the schematic: 1.9943 mVpp (at most 4) at ff_hot sample 25; 30 values from 0.4687 to 1.9943
row lfp_ripple_mismatch_extremes, met on the schematic: 1.9943 mVpp (at most 4) at ff_hot sample 25; 30 values from 0.4687 to 1.9943
row ripple_each, met on the schematic: 1.9943 mVpp (at most 4) at ff_hot sample 25; 30 values from 0.4687 to 1.9943
row ripple_mean, measured on the schematic: 1.073037 mVpp (no limit) at ff_hot, mean of 30 samples
Not a sign-off. Schematic of mudprobe_chopclk, mudprobe_clamp_lfp, mudprobe_chopamp; runs in build/signoff/lfp_mismatch.sim.lfp_ripple/spec
```

```
$ signoff sim sweeps/lfp_mismatch.toml lfp_trim --corner ss_cold --samples 30
lfp_trim ss_cold: f_low_hz=0.3014, f_low_untrimmed_hz=0.26273, code=5, f_low_code0_hz=0.1147, f_low_code1_hz=0.15252, f_low_code2_hz=0.18985, f_low_code3_hz=0.2272, f_low_code4_hz=0.26273, f_low_code5_hz=0.29966, f_low_code6_hz=0.33614, f_low_code7_hz=0.37264, leg_vds_v=0.38851, f_low_phase1_hz=0.29966, f_low_phase2_hz=0.3014
lfp_trim ss_cold mismatch: f_low_hz=0.28203..0.32017(sigma 0.0123), f_low_untrimmed_hz=0.23328..0.28835(sigma 0.0147), code=4..6(sigma 0.571), f_low_code0_hz=0.10191..0.12545(sigma 0.00597), f_low_code1_hz=0.13601..0.16576(sigma 0.00787), f_low_code2_hz=0.17109..0.20492(sigma 0.0098), f_low_code3_hz=0.20479..0.2457(sigma 0.0117), f_low_code4_hz=0.23328..0.28835(sigma 0.0147), f_low_code5_hz=0.26662..0.32862(sigma 0.0165), f_low_code6_hz=0.3009..0.36831(sigma 0.0183), f_low_code7_hz=0.33393..0.40807(sigma 0.0201), leg_vds_v=0.38464..0.39325(sigma 0.00241), f_low_phase1_hz=0.28203..0.31852(sigma 0.0116), f_low_phase2_hz=0.28364..0.32017(sigma 0.0117)
row lfp_f_low, met on the schematic: 0.301404 Hz (at least 0.1, at most 1) at ss_cold
row lfp_trim_legs, met on the schematic: 0.388509 V (at least 0.1) at ss_cold
row trimmed_each, met on the schematic: 0.282028 Hz (at least 0.1, at most 1) at ss_cold sample 27; 30 values from 0.28203 to 0.32017
row trimmed_sigma, measured on the schematic: 0.01234125 Hz (no limit) at ss_cold, sigma of 30 samples
Not a sign-off. Schematic of mudprobe_clamp_lfp, mudprobe_chopamp, mudprobe_chopclk; runs in build/signoff/lfp_mismatch.sim.lfp_trim/spec
```

```
$ signoff sim sweeps/lfp_mismatch.toml lfp_trim --corner ff_hot --samples 30
lfp_trim ff_hot: f_low_hz=0.28816, f_low_untrimmed_hz=0.39098, code=2, f_low_code0_hz=0.18332, f_low_code1_hz=0.23585, f_low_code2_hz=0.28816, f_low_code3_hz=0.34025, f_low_code4_hz=0.39098, f_low_code5_hz=0.44202, f_low_code6_hz=0.49258, f_low_code7_hz=0.54263, leg_vds_v=0.86188, f_low_phase1_hz=0.28816, f_low_phase2_hz=0.28839
lfp_trim ff_hot mismatch: f_low_hz=0.27589..0.32263(sigma 0.0147), f_low_untrimmed_hz=0.35947..0.41724(sigma 0.0155), code=2..3(sigma 0.379), f_low_code0_hz=0.16983..0.19409(sigma 0.00627), f_low_code1_hz=0.21822..0.24911(sigma 0.00833), f_low_code2_hz=0.26828..0.30357(sigma 0.0104), f_low_code3_hz=0.31643..0.35912(sigma 0.0123), f_low_code4_hz=0.35947..0.41724(sigma 0.0155), f_low_code5_hz=0.40699..0.47167(sigma 0.0174), f_low_code6_hz=0.4554..0.52522(sigma 0.0192), f_low_code7_hz=0.50201..0.57847(sigma 0.021), leg_vds_v=0.85839..0.86601(sigma 0.00212), f_low_phase1_hz=0.27589..0.32243(sigma 0.0146), f_low_phase2_hz=0.27613..0.32263(sigma 0.0146)
row lfp_f_low, met on the schematic: 0.288157 Hz (at least 0.1, at most 1) at ff_hot
row lfp_trim_legs, met on the schematic: 0.861884 V (at least 0.1) at ff_hot
row trimmed_each, met on the schematic: 0.275894 Hz (at least 0.1, at most 1) at ff_hot sample 17; 30 values from 0.27589 to 0.32263
row trimmed_sigma, measured on the schematic: 0.01466402 Hz (no limit) at ff_hot, sigma of 30 samples
Not a sign-off. Schematic of mudprobe_clamp_lfp, mudprobe_chopamp, mudprobe_chopclk; runs in build/signoff/lfp_mismatch.sim.lfp_trim/spec
```

Rows: 18 rows printed, every one met or measured.
