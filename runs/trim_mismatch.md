# Trim under mismatch

Written by make trim-mismatch, which copies what the commands below printed.

```
$ signoff sim sweeps/trim_mismatch.toml trim --corner ss_cold --samples 30
trim ss_cold: f_low_hz=3.1154, f_low_untrimmed_hz=2.7491, code=5, f_low_code0_hz=1.2544, f_low_code1_hz=1.6554, f_low_code2_hz=2.0366, f_low_code3_hz=2.418, f_low_code4_hz=2.7491, f_low_code5_hz=3.1154, f_low_code6_hz=3.4635, f_low_code7_hz=3.8152, leg_vds_v=0.30797
trim ss_cold mismatch: f_low_hz=3.02..3.3454(sigma 0.0877), f_low_untrimmed_hz=2.4651..3.02(sigma 0.158), code=4..6(sigma 0.563), f_low_code0_hz=1.1196..1.3701(sigma 0.0772), f_low_code1_hz=1.4933..1.7987(sigma 0.0964), f_low_code2_hz=1.8416..2.1844(sigma 0.114), f_low_code3_hz=2.1966..2.6012(sigma 0.132), f_low_code4_hz=2.4651..3.02(sigma 0.158), f_low_code5_hz=2.7967..3.4181(sigma 0.174), f_low_code6_hz=3.1243..3.7681(sigma 0.189), f_low_code7_hz=3.4436..4.1497(sigma 0.205), leg_vds_v=0.30327..0.31326(sigma 0.00289)
row f_low, met: 3.11536 Hz (at least 1, at most 10) at ss_cold
row f_low_untrimmed, measured: 2.7491 Hz (no limit) at ss_cold
row trim_legs, met: 0.307971 V (at least 0.1) at ss_cold
row trimmed_each, met: 3.02003 Hz (at least 1, at most 10) at ss_cold sample 24; 30 values from 3.02 to 3.3454
row trimmed_mean, measured: 3.204565 Hz (no limit) at ss_cold, mean of 30 samples
row trimmed_sigma, measured: 0.08766523 Hz (no limit) at ss_cold, sigma of 30 samples
Not a sign-off. Configured netlists; runs in build/signoff/trim_mismatch.sim.trim/spec
```

```
$ signoff sim sweeps/trim_mismatch.toml trim --corner ff_hot --samples 30
trim ff_hot: f_low_hz=3.3334, f_low_untrimmed_hz=3.7854, code=3, f_low_code0_hz=1.8012, f_low_code1_hz=2.3359, f_low_code2_hz=2.8415, f_low_code3_hz=3.3334, f_low_code4_hz=3.7854, f_low_code5_hz=4.2456, f_low_code6_hz=4.6855, f_low_code7_hz=5.1189, leg_vds_v=0.76772
trim ff_hot mismatch: f_low_hz=2.9671..3.4542(sigma 0.147), f_low_untrimmed_hz=3.5103..4.0489(sigma 0.154), code=2..3(sigma 0.346), f_low_code0_hz=1.6594..1.9209(sigma 0.0801), f_low_code1_hz=2.1701..2.479(sigma 0.0975), f_low_code2_hz=2.6454..2.9889(sigma 0.114), f_low_code3_hz=3.1167..3.51(sigma 0.129), f_low_code4_hz=3.5103..4.0489(sigma 0.154), f_low_code5_hz=3.9411..4.5348(sigma 0.168), f_low_code6_hz=4.3642..4.9725(sigma 0.18), f_low_code7_hz=4.7708..5.4309(sigma 0.193), leg_vds_v=0.76357..0.77225(sigma 0.00253)
row f_low, met: 3.33336 Hz (at least 1, at most 10) at ff_hot
row f_low_untrimmed, measured: 3.7854 Hz (no limit) at ff_hot
row trim_legs, met: 0.767724 V (at least 0.1) at ff_hot
row trimmed_each, met: 2.96707 Hz (at least 1, at most 10) at ff_hot sample 27; 30 values from 2.9671 to 3.4542
row trimmed_mean, measured: 3.235538 Hz (no limit) at ff_hot, mean of 30 samples
row trimmed_sigma, measured: 0.1472816 Hz (no limit) at ff_hot, sigma of 30 samples
Not a sign-off. Configured netlists; runs in build/signoff/trim_mismatch.sim.trim/spec
```

Farthest trimmed corner from 3.2 Hz over both ranges: 7.9 %.
