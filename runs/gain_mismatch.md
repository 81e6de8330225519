# Gain over mismatch

Written by make gain-mismatch, which copies what the command below printed.

```
$ signoff sim sweeps/gain_mismatch.toml ac --corner tt --samples 300
ac tt: gain_db=39.904, f_high_hz=17969
ac tt mismatch: gain_db=39.814..40.022(sigma 0.0385), f_high_hz=16063..20247(sigma 751)
row gain_1k, met on the schematic: 39.90378 dB (at least 39.3, at most 40.7) at tt
row f_high, met on the schematic: 17968.72 Hz (at least 7500) at tt
row gain_mean, measured on the schematic: 39.90255 dB (no limit) at tt, mean of 300 samples
row gain_sigma, met on the schematic: 0.03846893 dB (at most 0.15) at tt, sigma of 300 samples
Not a sign-off. Schematic of mudprobe_bias, mudprobe_clamp, mudprobe_opamp, mudprobe_divider; runs in build/signoff/gain_mismatch.sim.ac/spec
```
