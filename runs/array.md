# Array example

Written by make array, which copies what each command below printed.

## Model card at tt

build/array/array.toml includes signoff/mudprobe.toml under the name array.

```
$ signoff sim build/array/array.toml model --corner tt
model tt: gain_error_db=0.00072166, model_gain_db=39.901, transistor_gain_db=39.901, model_f_low_hz=3.2156, transistor_f_low_hz=3.2159, trim_f_low_hz=3.2159, model_f_high_hz=17139, transistor_f_high_hz=17352, model_noise_uvrms=3.4268, transistor_noise_uvrms=3.4142, model_psrr_vdd_db=82.778, transistor_psrr_vdd_db=82.954, model_psrr_vss_db=66.139, transistor_psrr_vss_db=66.153, f_low_error_pct=0.0091892, f_high_error_pct=1.2292, noise_error_pct=0.36758, code=4, rp_mohm=49.208, cin_pf=0.49698, c_vdd_ff=55.982, c_vss_ff=56.97, r_settle_kohm=3.019, beta=0.01, r_divider_kohm=488.4, a0_db=82.907, gbw_mhz=1.5936, f_second_mhz=0.27104, vos_uv=2.5434, noise_white_nv=35.672 and 5 more
row model_gain, met: 0.000721657 dB (at most 0.3) at tt
Not a sign-off. Configured netlists; runs in build/signoff/array.sim.model/spec
```

## Reference source resistance 1 ohm

```
$ cd build/array && ngspice -b -D reference_resistance=1 ../../model/array.spice
Note: vsettle: dc value used for op instead of transient time=0 value.
Note: vreference: dc value used for op instead of transient time=0 value.
Note: vsupply: dc value used for op instead of transient time=0 value.

Note: No compatibility mode selected!


Circuit: * mudprobe array of 16 model channels sharing one reference

Reset re-loads circuit * mudprobe array of 16 model channels sharing one reference

Circuit: * mudprobe array of 16 model channels sharing one reference

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
 Reference value :  6.66623e-02 Reference value :  1.37222e-01 Reference value :  2.07652e-01Note: vsettle: dc value used for op instead of transient time=0 value.
Note: vreference: dc value used for op instead of transient time=0 value.
Note: vsupply: dc value used for op instead of transient time=0 value.

No. of Data Rows : 27057
Reset re-loads circuit * mudprobe array of 16 model channels sharing one reference

Circuit: * mudprobe array of 16 model channels sharing one reference

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
 Reference value :  4.60227e-03 Reference value :  9.34723e-02 Reference value :  1.78722e-01 Reference value :  2.64021e-01
No. of Data Rows : 27057
reference_resistance = 1 ohm
window 0.26 to 0.26999 s
gain_db = 39.916 (channel 0)
channel 0 driven, output -14.4578 mV from vref
channel 1 crosstalk_db = -73.9704, output -0.371989 mV from vref
channel 2 crosstalk_db = -73.9704, output -14.901 mV from vref
channel 3 crosstalk_db = -73.9704, output -63.2322 mV from vref
channel 4 crosstalk_db = -73.9704, output 2.11025 mV from vref
channel 5 crosstalk_db = -73.9704, output -11.4726 mV from vref
channel 6 crosstalk_db = -73.9704, output -40.5644 mV from vref
channel 7 crosstalk_db = -73.9704, output -7.48112 mV from vref
channel 8 crosstalk_db = -73.9704, output -13.8952 mV from vref
channel 9 crosstalk_db = -73.9704, output -15.9753 mV from vref
channel 10 crosstalk_db = -73.9704, output -23.8371 mV from vref
channel 11 crosstalk_db = -73.9704, output -8.5038 mV from vref
channel 12 crosstalk_db = -73.9704, output -46.4721 mV from vref
channel 13 crosstalk_db = -73.9704, output -29.4986 mV from vref
channel 14 crosstalk_db = -73.9704, output -38.946 mV from vref
channel 15 crosstalk_db = -73.9704, output -6.95488 mV from vref
worst_crosstalk_db = -73.9704
Note: Simulation executed from .control section 
```

## Reference source resistance 10 ohm

```
$ cd build/array && ngspice -b -D reference_resistance=10 ../../model/array.spice
Note: vsettle: dc value used for op instead of transient time=0 value.
Note: vreference: dc value used for op instead of transient time=0 value.
Note: vsupply: dc value used for op instead of transient time=0 value.

Note: No compatibility mode selected!


Circuit: * mudprobe array of 16 model channels sharing one reference

Reset re-loads circuit * mudprobe array of 16 model channels sharing one reference

Circuit: * mudprobe array of 16 model channels sharing one reference

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
 Reference value :  8.14582e-02 Reference value :  1.64738e-01 Reference value :  2.47478e-01Note: vsettle: dc value used for op instead of transient time=0 value.
Note: vreference: dc value used for op instead of transient time=0 value.
Note: vsupply: dc value used for op instead of transient time=0 value.

No. of Data Rows : 27061
Reset re-loads circuit * mudprobe array of 16 model channels sharing one reference

Circuit: * mudprobe array of 16 model channels sharing one reference

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
 Reference value :  5.46982e-02 Reference value :  1.36888e-01 Reference value :  2.20568e-01
No. of Data Rows : 27061
reference_resistance = 10 ohm
window 0.26 to 0.26999 s
gain_db = 39.9008 (channel 0)
channel 0 driven, output -13.8669 mV from vref
channel 1 crosstalk_db = -54.2042, output 0.218914 mV from vref
channel 2 crosstalk_db = -54.2042, output -14.3101 mV from vref
channel 3 crosstalk_db = -54.2042, output -62.6413 mV from vref
channel 4 crosstalk_db = -54.2042, output 2.70115 mV from vref
channel 5 crosstalk_db = -54.2042, output -10.8817 mV from vref
channel 6 crosstalk_db = -54.2042, output -39.9735 mV from vref
channel 7 crosstalk_db = -54.2042, output -6.89021 mV from vref
channel 8 crosstalk_db = -54.2042, output -13.3043 mV from vref
channel 9 crosstalk_db = -54.2042, output -15.3844 mV from vref
channel 10 crosstalk_db = -54.2042, output -23.2462 mV from vref
channel 11 crosstalk_db = -54.2042, output -7.9129 mV from vref
channel 12 crosstalk_db = -54.2042, output -45.8812 mV from vref
channel 13 crosstalk_db = -54.2042, output -28.9077 mV from vref
channel 14 crosstalk_db = -54.2042, output -38.3551 mV from vref
channel 15 crosstalk_db = -54.2042, output -6.36398 mV from vref
worst_crosstalk_db = -54.2042
Note: Simulation executed from .control section 
```

## Reference source resistance 100 ohm

```
$ cd build/array && ngspice -b -D reference_resistance=100 ../../model/array.spice
Note: vsettle: dc value used for op instead of transient time=0 value.
Note: vreference: dc value used for op instead of transient time=0 value.
Note: vsupply: dc value used for op instead of transient time=0 value.

Note: No compatibility mode selected!


Circuit: * mudprobe array of 16 model channels sharing one reference

Reset re-loads circuit * mudprobe array of 16 model channels sharing one reference

Circuit: * mudprobe array of 16 model channels sharing one reference

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
 Reference value :  7.59141e-02 Reference value :  1.53834e-01 Reference value :  2.34644e-01Note: vsettle: dc value used for op instead of transient time=0 value.
Note: vreference: dc value used for op instead of transient time=0 value.
Note: vsupply: dc value used for op instead of transient time=0 value.

No. of Data Rows : 27058
Reset re-loads circuit * mudprobe array of 16 model channels sharing one reference

Circuit: * mudprobe array of 16 model channels sharing one reference

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
 Reference value :  2.71441e-02 Reference value :  1.14294e-01 Reference value :  2.05824e-01
No. of Data Rows : 27058
reference_resistance = 100 ohm
window 0.26 to 0.26999 s
gain_db = 39.7851 (channel 0)
channel 0 driven, output -9.20608 mV from vref
channel 1 crosstalk_db = -36.2502, output 4.87973 mV from vref
channel 2 crosstalk_db = -36.2502, output -9.6493 mV from vref
channel 3 crosstalk_db = -36.2502, output -57.9804 mV from vref
channel 4 crosstalk_db = -36.2502, output 7.36197 mV from vref
channel 5 crosstalk_db = -36.2502, output -6.22083 mV from vref
channel 6 crosstalk_db = -36.2502, output -35.3127 mV from vref
channel 7 crosstalk_db = -36.2502, output -2.2294 mV from vref
channel 8 crosstalk_db = -36.2502, output -8.6435 mV from vref
channel 9 crosstalk_db = -36.2502, output -10.7236 mV from vref
channel 10 crosstalk_db = -36.2502, output -18.5854 mV from vref
channel 11 crosstalk_db = -36.2502, output -3.25208 mV from vref
channel 12 crosstalk_db = -36.2502, output -41.2204 mV from vref
channel 13 crosstalk_db = -36.2502, output -24.2468 mV from vref
channel 14 crosstalk_db = -36.2502, output -33.6942 mV from vref
channel 15 crosstalk_db = -36.2502, output -1.70316 mV from vref
worst_crosstalk_db = -36.2502
Note: Simulation executed from .control section 
```

Worst crosstalk into the other channels, from the model: 1 ohm -73.9704 dB, 10 ohm -54.2042 dB, 100 ohm -36.2502 dB.
