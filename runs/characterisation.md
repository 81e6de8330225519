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

## tran

```
$ signoff sim sweeps/characterisation.toml tran
tran tt vdc=-0.2: in_start=-0.19856, in_s=1.2501e-07, in_c=-2.0375e-12, out_s=1.4028e-05, out_c=-8.9883e-07, trend_s=-1.5914e-06, trend_c=9.247e-10, out_first=0.88016, out_last=0.87056, gain_db=39.903, mean_power=3.7292e-05, power_uw=37.292, headroom_v=0.43649, input_error=-0.00024726, input_error_mv=0.24726, output_mean=0.87497
tran tt vdc=0.2: in_start=0.19721, in_s=1.2501e-07, in_c=-2.0375e-12, out_s=1.4028e-05, out_c=-8.9883e-07, trend_s=-1.5914e-06, trend_c=9.247e-10, out_first=0.88016, out_last=0.87056, gain_db=39.903, mean_power=3.7292e-05, power_uw=37.292, headroom_v=0.43649, input_error=-0.00024726, input_error_mv=0.24726, output_mean=0.87497
tran ss_cold vdc=-0.2: in_start=-0.19859, in_s=1.25e-07, in_c=-2.475e-13, out_s=1.3924e-05, out_c=-1.034e-06, trend_s=-1.5915e-06, trend_c=2.4291e-10, out_first=0.79207, out_last=0.78293, gain_db=39.895, mean_power=2.6566e-05, power_uw=26.566, headroom_v=0.22971, input_error=-0.00022847, input_error_mv=0.22847, output_mean=0.78715
tran ss_cold vdc=0.2: in_start=0.19855, in_s=1.25e-07, in_c=-2.475e-13, out_s=1.3924e-05, out_c=-1.034e-06, trend_s=-1.5915e-06, trend_c=2.4291e-10, out_first=0.79207, out_last=0.78293, gain_db=39.895, mean_power=2.6566e-05, power_uw=26.566, headroom_v=0.22971, input_error=-0.00022847, input_error_mv=0.22847, output_mean=0.78715
tran ff_hot vdc=-0.2: in_start=-0.19757, in_s=1.2501e-07, in_c=-9.634e-13, out_s=1.4103e-05, out_c=-6.5908e-07, trend_s=-1.5915e-06, trend_c=6.2591e-10, out_first=0.9685, out_last=0.95863, gain_db=39.912, mean_power=5.4607e-05, power_uw=54.607, headroom_v=0.66368, input_error=-0.00026355, input_error_mv=0.26355, output_mean=0.96312
tran ff_hot vdc=0.2: in_start=0.18268, in_s=1.2501e-07, in_c=-9.634e-13, out_s=1.4103e-05, out_c=-6.5908e-07, trend_s=-1.5915e-06, trend_c=6.2591e-10, out_first=0.9685, out_last=0.95863, gain_db=39.912, mean_power=5.4607e-05, power_uw=54.607, headroom_v=0.66368, input_error=-0.00026355, input_error_mv=0.26355, output_mean=0.96312
tran tt: in_start=1.483e-05, in_s=1.2501e-07, in_c=-2.0375e-12, out_s=1.4028e-05, out_c=-8.9883e-07, trend_s=-1.5914e-06, trend_c=9.247e-10, out_first=0.88016, out_last=0.87056, gain_db=39.903, mean_power=3.7292e-05, power_uw=37.292, headroom_v=0.43649, input_error=-0.00024726, input_error_mv=0.24726, output_mean=0.87497
tran ss_cold: in_start=1.3854e-05, in_s=1.25e-07, in_c=-2.475e-13, out_s=1.3924e-05, out_c=-1.034e-06, trend_s=-1.5915e-06, trend_c=2.4291e-10, out_first=0.79207, out_last=0.78293, gain_db=39.895, mean_power=2.6566e-05, power_uw=26.566, headroom_v=0.22971, input_error=-0.00022847, input_error_mv=0.22847, output_mean=0.78715
tran ff_hot: in_start=1.7452e-05, in_s=1.2501e-07, in_c=-9.634e-13, out_s=1.4103e-05, out_c=-6.5908e-07, trend_s=-1.5915e-06, trend_c=6.2591e-10, out_first=0.9685, out_last=0.95863, gain_db=39.912, mean_power=5.4607e-05, power_uw=54.607, headroom_v=0.66368, input_error=-0.00026356, input_error_mv=0.26355, output_mean=0.96312
row function_typical, met: 39.9032 dB (at least 39.3, at most 40.7) at tt vdc=-0.2; 2 values from 39.903 to 39.903
row function, met: 39.8951 dB (at least 39.3, at most 40.7) at ss_cold vdc=-0.2; 6 values from 39.895 to 39.912
row power, met: 37.2918 uW (at most 60) at tt
row tail_headroom, met: 0.2297083 V (at least 0.15) at ss_cold; 3 values from 0.22971 to 0.66368
row settled_after_release, met: 0.263555 mV (at most 1) at ff_hot; 3 values from 0.22847 to 0.26355
Not a sign-off. Configured netlists; runs in build/signoff/characterisation.sim.tran/spec
```

## Noise efficiency factor

```
$ python3 -m mudprobe.characterise nef build/logs/characterisation_noise.txt build/logs/characterisation_tran.txt
nef tt: in_uvrms=3.393, supply_ua=20.72, nef=7.01
nef ss_cold: in_uvrms=3.557, supply_ua=16.40, nef=7.19
nef ff_hot: in_uvrms=3.300, supply_ua=27.58, nef=6.88
```
