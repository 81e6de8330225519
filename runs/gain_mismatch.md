# Gain over mismatch

Written by make gain-mismatch, which copies what the command below printed.

```
$ signoff sim sweeps/gain_mismatch.toml ac --corner tt --samples 300
ac tt: gain_db=39.907, f_high_hz=17260
ac tt mismatch: gain_db=39.806..40.017(sigma 0.0348), f_high_hz=14668..18870(sigma 735)
row gain_1k, met: 39.90695 dB (at least 39.3, at most 40.7) at tt
row f_high, met: 17259.64 Hz (at least 7500) at tt
row gain_mean, measured: 39.90412 dB (no limit) at tt, mean of 300 samples
row gain_sigma, met: 0.03478337 dB (at most 0.15) at tt, sigma of 300 samples
Not a sign-off. Configured netlists; runs in build/signoff/gain_mismatch.sim.ac/spec
```

Three sigma of gain_db, from the gain_sigma row: 0.104 dB (the project's budget is 0.45 dB).
