# Characterisation

Written by make characterisation, which copies what each command below printed.

## thd

```
$ signoff sim sweeps/characterisation.toml thd
thd tt: thd_1mvpp_pct=0.0012736, thd_5mvpp_pct=0.0083271, thd_10mvpp_pct=0.044609, largest_input_mvpp=14.268
thd ss_cold: thd_1mvpp_pct=0.0018201, thd_5mvpp_pct=0.011226, thd_10mvpp_pct=0.10257, largest_input_mvpp=12.665
thd ff_hot: thd_1mvpp_pct=0.0010687, thd_5mvpp_pct=0.005751, thd_10mvpp_pct=0.027597, largest_input_mvpp=15.253
row thd_1mvpp, measured: 0.00127358 % (no limit) at tt; 3 values from 0.0010687 to 0.0018201
row thd_5mvpp, measured: 0.00832705 % (no limit) at tt; 3 values from 0.005751 to 0.011226
row thd_10mvpp, measured: 0.0446094 % (no limit) at tt; 3 values from 0.027597 to 0.10257
row largest_input, measured: 14.2683 mVpp (no limit) at tt; 3 values from 12.665 to 15.253
Not a sign-off. Configured netlists; runs in build/signoff/characterisation.sim.thd/spec
```

## recovery

```
$ signoff sim sweeps/characterisation.toml recovery
recovery tt: rest=0.89996, settled=0.0011047..0.0011164, recovery_us=104.68..116.4
recovery ss_cold: rest=0.81054, settled=0.001142..0.0011839, recovery_us=141.99..183.88
recovery ff_hot: rest=0.99007, settled=0.0010767..0.0010873, recovery_us=76.676..87.319
row recovery, measured: 116.403 us (no limit) at tt; 6 values from 76.676 to 183.88
Not a sign-off. Configured netlists; runs in build/signoff/characterisation.sim.recovery/spec
```

## noise

```
$ signoff sim sweeps/characterisation.toml noise
noise tt: check=98.701, in_uvrms=3.4142
noise ss_cold: check=98.446, in_uvrms=3.5555
noise ff_hot: check=98.808, in_uvrms=3.3458
row noise, met: 3.5555 uVrms (at most 6) at ss_cold; 3 values from 3.3458 to 3.5555
Not a sign-off. Configured netlists; runs in build/signoff/characterisation.sim.noise/spec
```

## tran

```
$ signoff sim sweeps/characterisation.toml tran
tran tt vdc=-0.2: in_start=-0.19925, in_s=1.2501e-07, in_c=-2.037e-12, out_s=1.4019e-05, out_c=-8.7589e-07, trend_s=-1.5914e-06, trend_c=9.2461e-10, out_first=0.88032, out_last=0.87073, gain_db=39.897, mean_power=3.7284e-05, power_uw=37.284, headroom_v=0.39834, input_error=-0.00024731, input_error_mv=0.24731, output_mean=0.87513
tran tt vdc=0.2: in_start=0.19783, in_s=1.2501e-07, in_c=-2.037e-12, out_s=1.4019e-05, out_c=-8.7589e-07, trend_s=-1.5914e-06, trend_c=9.2461e-10, out_first=0.88032, out_last=0.87073, gain_db=39.897, mean_power=3.7284e-05, power_uw=37.284, headroom_v=0.39834, input_error=-0.00024731, input_error_mv=0.24731, output_mean=0.87513
tran ss_cold vdc=-0.2: in_start=-0.19927, in_s=1.25e-07, in_c=-2.4751e-13, out_s=1.3919e-05, out_c=-9.9745e-07, trend_s=-1.5915e-06, trend_c=2.4292e-10, out_first=0.79227, out_last=0.78313, gain_db=39.891, mean_power=2.6556e-05, power_uw=26.556, headroom_v=0.19374, input_error=-0.00022851, input_error_mv=0.22851, output_mean=0.78735
tran ss_cold vdc=0.2: in_start=0.19924, in_s=1.25e-07, in_c=-2.4751e-13, out_s=1.3919e-05, out_c=-9.9745e-07, trend_s=-1.5915e-06, trend_c=2.4292e-10, out_first=0.79227, out_last=0.78313, gain_db=39.891, mean_power=2.6556e-05, power_uw=26.556, headroom_v=0.19374, input_error=-0.00022851, input_error_mv=0.22851, output_mean=0.78735
tran ff_hot vdc=-0.2: in_start=-0.19842, in_s=1.2501e-07, in_c=-9.63e-13, out_s=1.409e-05, out_c=-6.4851e-07, trend_s=-1.5915e-06, trend_c=6.2576e-10, out_first=0.96865, out_last=0.95879, gain_db=39.903, mean_power=5.4598e-05, power_uw=54.598, headroom_v=0.62188, input_error=-0.0002636, input_error_mv=0.2636, output_mean=0.96327
tran ff_hot vdc=0.2: in_start=0.18321, in_s=1.2501e-07, in_c=-9.63e-13, out_s=1.409e-05, out_c=-6.4851e-07, trend_s=-1.5915e-06, trend_c=6.2576e-10, out_first=0.96865, out_last=0.95879, gain_db=39.903, mean_power=5.4598e-05, power_uw=54.598, headroom_v=0.62188, input_error=-0.0002636, input_error_mv=0.2636, output_mean=0.96327
tran tt: in_start=1.535e-05, in_s=1.2501e-07, in_c=-2.037e-12, out_s=1.4019e-05, out_c=-8.7589e-07, trend_s=-1.5914e-06, trend_c=9.2461e-10, out_first=0.88032, out_last=0.87073, gain_db=39.897, mean_power=3.7284e-05, power_uw=37.284, headroom_v=0.39834, input_error=-0.00024731, input_error_mv=0.24731, output_mean=0.87513
tran ss_cold: in_start=1.4321e-05, in_s=1.25e-07, in_c=-2.4751e-13, out_s=1.3919e-05, out_c=-9.9745e-07, trend_s=-1.5915e-06, trend_c=2.4292e-10, out_first=0.79227, out_last=0.78313, gain_db=39.891, mean_power=2.6556e-05, power_uw=26.556, headroom_v=0.19374, input_error=-0.00022851, input_error_mv=0.22851, output_mean=0.78735
tran ff_hot: in_start=1.6625e-05, in_s=1.2501e-07, in_c=-9.63e-13, out_s=1.409e-05, out_c=-6.4851e-07, trend_s=-1.5915e-06, trend_c=6.2576e-10, out_first=0.96865, out_last=0.95879, gain_db=39.903, mean_power=5.4598e-05, power_uw=54.598, headroom_v=0.62188, input_error=-0.0002636, input_error_mv=0.2636, output_mean=0.96327
row function_typical, met: 39.8973 dB (at least 39.3, at most 40.7) at tt vdc=-0.2; 2 values from 39.897 to 39.897
row function, met: 39.8909 dB (at least 39.3, at most 40.7) at ss_cold vdc=-0.2; 6 values from 39.891 to 39.903
row power, met: 37.2843 uW (at most 60) at tt
row tail_headroom, met: 0.1937394 V (at least 0.15) at ss_cold; 3 values from 0.19374 to 0.62188
row settled_after_release, met: 0.263602 mV (at most 1) at ff_hot; 3 values from 0.22851 to 0.2636
Not a sign-off. Configured netlists; runs in build/signoff/characterisation.sim.tran/spec
```

## Noise efficiency factor

```
$ python3 -m mudprobe.characterise nef build/logs/characterisation_noise.txt build/logs/characterisation_tran.txt
nef tt: in_uvrms=3.414, supply_ua=20.71, nef=7.06
nef ss_cold: in_uvrms=3.555, supply_ua=16.39, nef=7.18
nef ff_hot: in_uvrms=3.346, supply_ua=27.57, nef=6.98
```
