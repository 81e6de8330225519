# Trim under mismatch

Written by make trim-mismatch, which copies what the commands below printed.

```
$ signoff sim sweeps/trim_mismatch.toml trim --corner ss_cold --samples 30
trim ss_cold: f_low_hz=3.1142, f_low_untrimmed_hz=2.7482, code=5, f_low_code0_hz=1.254, f_low_code1_hz=1.6548, f_low_code2_hz=2.036, f_low_code3_hz=2.4172, f_low_code4_hz=2.7482, f_low_code5_hz=3.1142, f_low_code6_hz=3.4623, f_low_code7_hz=3.814, leg_vds_v=0.30797
trim ss_cold mismatch: f_low_hz=3.0187..3.3441(sigma 0.0878), f_low_untrimmed_hz=2.4642..3.0187(sigma 0.158), code=4..6(sigma 0.563), f_low_code0_hz=1.119..1.3697(sigma 0.0772), f_low_code1_hz=1.4925..1.7979(sigma 0.0964), f_low_code2_hz=1.8405..2.1838(sigma 0.114), f_low_code3_hz=2.1958..2.6(sigma 0.132), f_low_code4_hz=2.4642..3.0187(sigma 0.158), f_low_code5_hz=2.7957..3.4165(sigma 0.174), f_low_code6_hz=3.1232..3.7664(sigma 0.189), f_low_code7_hz=3.4424..4.1479(sigma 0.205), leg_vds_v=0.30327..0.31326(sigma 0.00289)
row f_low, met: 3.11424 Hz (at least 1, at most 10) at ss_cold
row f_low_untrimmed, measured: 2.74821 Hz (no limit) at ss_cold
row trim_legs, met: 0.307971 V (at least 0.1) at ss_cold
row trimmed_each, met: 3.01866 Hz (at least 1, at most 10) at ss_cold sample 24; 30 values from 3.0187 to 3.3441
row trimmed_mean, measured: 3.203722 Hz (no limit) at ss_cold, mean of 30 samples
row trimmed_sigma, measured: 0.08775218 Hz (no limit) at ss_cold, sigma of 30 samples
Not a sign-off. Configured netlists; runs in build/signoff/trim_mismatch.sim.trim/spec
```

```
$ signoff sim sweeps/trim_mismatch.toml trim --corner ff_hot --samples 30
trim ff_hot: f_low_hz=3.3329, f_low_untrimmed_hz=3.7853, code=3, f_low_code0_hz=1.8009, f_low_code1_hz=2.3357, f_low_code2_hz=2.8412, f_low_code3_hz=3.3329, f_low_code4_hz=3.7853, f_low_code5_hz=4.2452, f_low_code6_hz=4.6853, f_low_code7_hz=5.1183, leg_vds_v=0.76772
trim ff_hot mismatch: f_low_hz=2.9669..3.4539(sigma 0.147), f_low_untrimmed_hz=3.5099..4.0484(sigma 0.154), code=2..3(sigma 0.346), f_low_code0_hz=1.6591..1.9208(sigma 0.0801), f_low_code1_hz=2.1698..2.4787(sigma 0.0975), f_low_code2_hz=2.645..2.9886(sigma 0.114), f_low_code3_hz=3.1162..3.5095(sigma 0.129), f_low_code4_hz=3.5099..4.0484(sigma 0.154), f_low_code5_hz=3.9407..4.5342(sigma 0.167), f_low_code6_hz=4.3636..4.9719(sigma 0.18), f_low_code7_hz=4.7704..5.4302(sigma 0.193), leg_vds_v=0.76357..0.77225(sigma 0.00253)
row f_low, met: 3.33291 Hz (at least 1, at most 10) at ff_hot
row f_low_untrimmed, measured: 3.78529 Hz (no limit) at ff_hot
row trim_legs, met: 0.767724 V (at least 0.1) at ff_hot
row trimmed_each, met: 2.96688 Hz (at least 1, at most 10) at ff_hot sample 27; 30 values from 2.9669 to 3.4539
row trimmed_mean, measured: 3.235289 Hz (no limit) at ff_hot, mean of 30 samples
row trimmed_sigma, measured: 0.1473209 Hz (no limit) at ff_hot, sigma of 30 samples
Not a sign-off. Configured netlists; runs in build/signoff/trim_mismatch.sim.trim/spec
```

Farthest trimmed corner from 3.2 Hz over both ranges: 7.9 %.
