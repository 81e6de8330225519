# Gain over mismatch

Written by make gain-mismatch, which copies what the command below printed.

```
$ signoff sim sweeps/gain_mismatch.toml ac --corner tt --samples 300
ac tt: gain_db=39.901, f_high_hz=17335
ac tt mismatch: gain_db=39.782..40.006(sigma 0.0404), f_high_hz=15095..19204(sigma 694)
row gain_1k, met on the schematic: 39.90107 dB (at least 39.3, at most 40.7) at tt
row f_high, met on the schematic: 17334.85 Hz (at least 7500) at tt
row gain_mean, measured on the schematic: 39.89826 dB (no limit) at tt, mean of 300 samples
row gain_sigma, met on the schematic: 0.04044649 dB (at most 0.15) at tt, sigma of 300 samples
Not a sign-off. Schematic of mudprobe_bias, mudprobe_divider; runs in build/signoff/gain_mismatch.sim.ac/spec
```

Three sigma of gain_db, from the gain_sigma row: 0.121 dB (plan budget 0.45 dB).
