# Characterisation

Written by make characterisation, which copies what each command below printed.

## thd

```
$ signoff sim sweeps/characterisation.toml thd
thd tt: thd_1mvpp_pct=0.0023288, thd_5mvpp_pct=0.012766, thd_10mvpp_pct=0.045761, largest_input_mvpp=14.451
thd ss_cold: thd_1mvpp_pct=0.0031105, thd_5mvpp_pct=0.016732, thd_10mvpp_pct=0.10208, largest_input_mvpp=12.789
thd ff_hot: thd_1mvpp_pct=0.0017652, thd_5mvpp_pct=0.0091784, thd_10mvpp_pct=0.027887, largest_input_mvpp=16.034
row thd_1mvpp, measured: 0.00232882 % (no limit) at tt; 3 values from 0.0017652 to 0.0031105
row thd_5mvpp, measured: 0.0127662 % (no limit) at tt; 3 values from 0.0091784 to 0.016732
row thd_10mvpp, measured: 0.0457605 % (no limit) at tt; 3 values from 0.027887 to 0.10208
row largest_input, measured: 14.4506 mVpp (no limit) at tt; 3 values from 12.789 to 16.034
Not a sign-off. Configured netlists; runs in build/signoff/characterisation.sim.thd/spec
```

## recovery

```
$ signoff sim sweeps/characterisation.toml recovery
recovery tt: rest=0.89955, settled=0.0011103..0.0011155, recovery_us=110.27..115.51
recovery ss_cold: rest=0.81034, settled=0.0011503..0.0011932, recovery_us=150.31..193.19
recovery ff_hot: rest=0.98994, settled=0.0010765..0.0010866, recovery_us=76.537..86.564
row recovery, measured: 115.512 us (no limit) at tt; 6 values from 76.537 to 193.19
Not a sign-off. Configured netlists; runs in build/signoff/characterisation.sim.recovery/spec
```

## noise

```
$ signoff sim sweeps/characterisation.toml noise
noise tt: check=98.756, in_uvrms=3.3927, opamp_uvrms=3.2587, clamp_uvrms=0.13491, bias_uvrms=0.53817, divider_uvrms=0.76299, bench_uvrms=0.034527, shares_uvrms=3.3927, opamp_nfet_01v8_uvrms=2.6974, opamp_pfet_01v8_lvt_uvrms=1.8275, opamp_pfet_01v8_uvrms=0.061292, opamp_nfet_01v8_thermal_uvrms=2.3048, opamp_nfet_01v8_flicker_uvrms=1.4014, supply_ua=20.711, nef=7.0117
noise ss_cold: check=98.472, in_uvrms=3.5572, opamp_uvrms=3.4136, clamp_uvrms=0.11692, bias_uvrms=0.62834, divider_uvrms=0.76927, bench_uvrms=0.032976, shares_uvrms=3.5572, opamp_nfet_01v8_uvrms=2.8854, opamp_pfet_01v8_lvt_uvrms=1.8227, opamp_pfet_01v8_uvrms=0.069016, opamp_nfet_01v8_thermal_uvrms=2.4672, opamp_nfet_01v8_flicker_uvrms=1.4961, supply_ua=16.394, nef=7.1873
noise ff_hot: check=98.907, in_uvrms=3.2998, opamp_uvrms=3.1693, clamp_uvrms=0.16024, bias_uvrms=0.48205, divider_uvrms=0.76482, bench_uvrms=0.03689, shares_uvrms=3.2998, opamp_nfet_01v8_uvrms=2.5493, opamp_pfet_01v8_lvt_uvrms=1.8821, opamp_pfet_01v8_uvrms=0.056016, opamp_nfet_01v8_thermal_uvrms=2.1839, opamp_nfet_01v8_flicker_uvrms=1.3152, supply_ua=27.572, nef=6.8825
row noise, met: 3.55722 uVrms (at most 6) at ss_cold; 3 values from 3.2998 to 3.5572
Not a sign-off. Configured netlists; runs in build/signoff/characterisation.sim.noise/spec
```
