# Array example

Written by make array, which copies what each command below printed.

## Model card at tt

build/array/array.toml includes signoff/mudprobe.toml under the name array.

```
$ signoff sim build/array/array.toml model --corner tt
model tt: gain_error_db=0.000594, model_gain_db=39.901, transistor_gain_db=39.901, model_f_low_hz=3.2158, transistor_f_low_hz=3.2159, trim_f_low_hz=3.2159, model_f_high_hz=17139, transistor_f_high_hz=17352, model_noise_uvrms=3.4267, transistor_noise_uvrms=3.4142, model_psrr_vdd_db=82.778, transistor_psrr_vdd_db=82.954, model_psrr_vss_db=66.139, transistor_psrr_vss_db=66.153, f_low_error_pct=0.0046705, f_high_error_pct=1.2287, noise_error_pct=0.36641, code=4, rp_mohm=49.206, cin_pf=0.48133, c_vdd_ff=55.982, c_vss_ff=56.97, r_settle_kohm=3.019, beta=0.01, r_divider_kohm=488.4, a0_db=82.907, gbw_mhz=1.5936, f_second_mhz=0.27104, vos_uv=2.5434, noise_white_nv=35.672 and 5 more
row model_gain, met: 0.000593995 dB (at most 0.3) at tt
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
 Reference value :  6.30708e-02 Reference value :  1.37751e-01 Reference value :  2.19011e-01Note: vsettle: dc value used for op instead of transient time=0 value.
Note: vreference: dc value used for op instead of transient time=0 value.
Note: vsupply: dc value used for op instead of transient time=0 value.

No. of Data Rows : 27058
Reset re-loads circuit * mudprobe array of 16 model channels sharing one reference

Circuit: * mudprobe array of 16 model channels sharing one reference

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
 Reference value :  3.16208e-02 Reference value :  1.16631e-01 Reference value :  2.00451e-01
No. of Data Rows : 27058
reference_resistance = 1 ohm
window 0.26 to 0.26999 s
gain_db = 39.9161 (channel 0)
channel 0 driven, output -16.1062 mV from vref
channel 1 crosstalk_db = -73.9703, output -4.2842 mV from vref
channel 2 crosstalk_db = -73.9703, output -16.476 mV from vref
channel 3 crosstalk_db = -73.9703, output -57.0268 mV from vref
channel 4 crosstalk_db = -73.9703, output -2.20905 mV from vref
channel 5 crosstalk_db = -73.9703, output -13.5976 mV from vref
channel 6 crosstalk_db = -73.9703, output -38.0029 mV from vref
channel 7 crosstalk_db = -73.9703, output -10.2515 mV from vref
channel 8 crosstalk_db = -73.9703, output -15.629 mV from vref
channel 9 crosstalk_db = -73.9703, output -17.3775 mV from vref
channel 10 crosstalk_db = -73.9703, output -23.9727 mV from vref
channel 11 crosstalk_db = -73.9703, output -11.1054 mV from vref
channel 12 crosstalk_db = -73.9703, output -42.9575 mV from vref
channel 13 crosstalk_db = -73.9703, output -28.7223 mV from vref
channel 14 crosstalk_db = -73.9703, output -36.6426 mV from vref
channel 15 crosstalk_db = -73.9703, output -9.81463 mV from vref
worst_crosstalk_db = -73.9703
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
 Reference value :  7.50986e-02 Reference value :  1.47449e-01 Reference value :  2.23799e-01Note: vsettle: dc value used for op instead of transient time=0 value.
Note: vreference: dc value used for op instead of transient time=0 value.
Note: vsupply: dc value used for op instead of transient time=0 value.

No. of Data Rows : 27062
Reset re-loads circuit * mudprobe array of 16 model channels sharing one reference

Circuit: * mudprobe array of 16 model channels sharing one reference

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
 Reference value :  2.93986e-02 Reference value :  1.24619e-01 Reference value :  2.19239e-01
No. of Data Rows : 27062
reference_resistance = 10 ohm
window 0.26 to 0.26999 s
gain_db = 39.901 (channel 0)
channel 0 driven, output -15.5153 mV from vref
channel 1 crosstalk_db = -54.204, output -3.69329 mV from vref
channel 2 crosstalk_db = -54.204, output -15.885 mV from vref
channel 3 crosstalk_db = -54.204, output -56.4359 mV from vref
channel 4 crosstalk_db = -54.204, output -1.61814 mV from vref
channel 5 crosstalk_db = -54.204, output -13.0066 mV from vref
channel 6 crosstalk_db = -54.204, output -37.412 mV from vref
channel 7 crosstalk_db = -54.204, output -9.66059 mV from vref
channel 8 crosstalk_db = -54.204, output -15.0381 mV from vref
channel 9 crosstalk_db = -54.204, output -16.7866 mV from vref
channel 10 crosstalk_db = -54.204, output -23.3818 mV from vref
channel 11 crosstalk_db = -54.204, output -10.5145 mV from vref
channel 12 crosstalk_db = -54.204, output -42.3665 mV from vref
channel 13 crosstalk_db = -54.204, output -28.1314 mV from vref
channel 14 crosstalk_db = -54.204, output -36.0517 mV from vref
channel 15 crosstalk_db = -54.204, output -9.22371 mV from vref
worst_crosstalk_db = -54.204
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
 Reference value :  7.52418e-02 Reference value :  1.60292e-01 Reference value :  2.34732e-01Note: vsettle: dc value used for op instead of transient time=0 value.
Note: vreference: dc value used for op instead of transient time=0 value.
Note: vsupply: dc value used for op instead of transient time=0 value.

No. of Data Rows : 27060
Reset re-loads circuit * mudprobe array of 16 model channels sharing one reference

Circuit: * mudprobe array of 16 model channels sharing one reference

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
 Reference value :  2.89418e-02 Reference value :  9.27818e-02 Reference value :  1.59212e-01 Reference value :  2.23462e-01
No. of Data Rows : 27060
reference_resistance = 100 ohm
window 0.26 to 0.26999 s
gain_db = 39.7853 (channel 0)
channel 0 driven, output -10.8544 mV from vref
channel 1 crosstalk_db = -36.2501, output 0.967602 mV from vref
channel 2 crosstalk_db = -36.2501, output -11.2242 mV from vref
channel 3 crosstalk_db = -36.2501, output -51.775 mV from vref
channel 4 crosstalk_db = -36.2501, output 3.04275 mV from vref
channel 5 crosstalk_db = -36.2501, output -8.34575 mV from vref
channel 6 crosstalk_db = -36.2501, output -32.7511 mV from vref
channel 7 crosstalk_db = -36.2501, output -4.9997 mV from vref
channel 8 crosstalk_db = -36.2501, output -10.3772 mV from vref
channel 9 crosstalk_db = -36.2501, output -12.1257 mV from vref
channel 10 crosstalk_db = -36.2501, output -18.7209 mV from vref
channel 11 crosstalk_db = -36.2501, output -5.85359 mV from vref
channel 12 crosstalk_db = -36.2501, output -37.7057 mV from vref
channel 13 crosstalk_db = -36.2501, output -23.4705 mV from vref
channel 14 crosstalk_db = -36.2501, output -31.3908 mV from vref
channel 15 crosstalk_db = -36.2501, output -4.56282 mV from vref
worst_crosstalk_db = -36.2501
Note: Simulation executed from .control section 
```

Worst crosstalk into the other channels, from the model: 1 ohm -73.9703 dB, 10 ohm -54.204 dB, 100 ohm -36.2501 dB.
