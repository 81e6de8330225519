# Array example

Written by make array, which copies what each command below printed.

## Model card at tt

build/array/array.toml includes signoff/mudprobe.toml under the name array.

```
$ signoff sim build/array/array.toml model --corner tt
model tt: gain_error_db=0.00075949, model_gain_db=39.906, transistor_gain_db=39.907, model_f_low_hz=3.215, transistor_f_low_hz=3.2153, trim_f_low_hz=3.2154, model_f_high_hz=17029, transistor_f_high_hz=17258, model_noise_uvrms=3.3925, transistor_noise_uvrms=3.3927, model_psrr_vdd_db=78.813, transistor_psrr_vdd_db=78.959, model_psrr_vss_db=66.505, transistor_psrr_vss_db=66.457, f_low_error_pct=0.0097675, f_high_error_pct=1.322, noise_error_pct=0.007074, code=4, rp_mohm=49.208, cin_pf=0.57623, c_vdd_ff=96.984, c_vss_ff=92.62, r_settle_kohm=3.019, beta=0.01, r_divider_kohm=488.4, a0_db=83.988, gbw_mhz=1.5526, f_second_mhz=0.1985, vos_uv=1.0359, noise_white_nv=36.012 and 5 more
row model_gain, met: 0.000759491 dB (at most 0.3) at tt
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
 Reference value :  6.63163e-02 Reference value :  1.55046e-01 Reference value :  2.44016e-01Note: vsettle: dc value used for op instead of transient time=0 value.
Note: vreference: dc value used for op instead of transient time=0 value.
Note: vsupply: dc value used for op instead of transient time=0 value.

No. of Data Rows : 27060
Reset re-loads circuit * mudprobe array of 16 model channels sharing one reference

Circuit: * mudprobe array of 16 model channels sharing one reference

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
 Reference value :  5.38863e-02 Reference value :  1.43546e-01 Reference value :  2.30686e-01
No. of Data Rows : 27060
reference_resistance = 1 ohm
window 0.26 to 0.26999 s
gain_db = 39.9217 (channel 0)
channel 0 driven, output -14.4681 mV from vref
channel 1 crosstalk_db = -73.964, output -0.370527 mV from vref
channel 2 crosstalk_db = -73.964, output -14.9117 mV from vref
channel 3 crosstalk_db = -73.964, output -63.283 mV from vref
channel 4 crosstalk_db = -73.964, output 2.11378 mV from vref
channel 5 crosstalk_db = -73.964, output -11.4803 mV from vref
channel 6 crosstalk_db = -73.964, output -40.5964 mV from vref
channel 7 crosstalk_db = -73.964, output -7.48557 mV from vref
channel 8 crosstalk_db = -73.964, output -13.905 mV from vref
channel 9 crosstalk_db = -73.964, output -15.9869 mV from vref
channel 10 crosstalk_db = -73.964, output -23.8551 mV from vref
channel 11 crosstalk_db = -73.964, output -8.50911 mV from vref
channel 12 crosstalk_db = -73.964, output -46.509 mV from vref
channel 13 crosstalk_db = -73.964, output -29.5213 mV from vref
channel 14 crosstalk_db = -73.964, output -38.9766 mV from vref
channel 15 crosstalk_db = -73.964, output -6.9589 mV from vref
worst_crosstalk_db = -73.964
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
 Reference value :  6.50428e-02 Reference value :  1.34833e-01 Reference value :  2.04883e-01Note: vsettle: dc value used for op instead of transient time=0 value.
Note: vreference: dc value used for op instead of transient time=0 value.
Note: vsupply: dc value used for op instead of transient time=0 value.

No. of Data Rows : 27062
Reset re-loads circuit * mudprobe array of 16 model channels sharing one reference

Circuit: * mudprobe array of 16 model channels sharing one reference

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
 Reference value :  1.34166e-05 Reference value :  6.85628e-02 Reference value :  1.38793e-01 Reference value :  2.14373e-01
No. of Data Rows : 27062
reference_resistance = 10 ohm
window 0.26 to 0.26999 s
gain_db = 39.9066 (channel 0)
channel 0 driven, output -13.8763 mV from vref
channel 1 crosstalk_db = -54.1979, output 0.221275 mV from vref
channel 2 crosstalk_db = -54.1979, output -14.3198 mV from vref
channel 3 crosstalk_db = -54.1979, output -62.6912 mV from vref
channel 4 crosstalk_db = -54.1978, output 2.70558 mV from vref
channel 5 crosstalk_db = -54.1978, output -10.8885 mV from vref
channel 6 crosstalk_db = -54.1979, output -40.0046 mV from vref
channel 7 crosstalk_db = -54.1978, output -6.89377 mV from vref
channel 8 crosstalk_db = -54.1979, output -13.3132 mV from vref
channel 9 crosstalk_db = -54.1978, output -15.3951 mV from vref
channel 10 crosstalk_db = -54.1979, output -23.2633 mV from vref
channel 11 crosstalk_db = -54.1979, output -7.9173 mV from vref
channel 12 crosstalk_db = -54.1979, output -45.9172 mV from vref
channel 13 crosstalk_db = -54.1978, output -28.9295 mV from vref
channel 14 crosstalk_db = -54.1979, output -38.3848 mV from vref
channel 15 crosstalk_db = -54.1979, output -6.3671 mV from vref
worst_crosstalk_db = -54.1978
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
 Reference value :  6.82346e-02 Reference value :  1.43075e-01 Reference value :  2.15365e-01Note: vsettle: dc value used for op instead of transient time=0 value.
Note: vreference: dc value used for op instead of transient time=0 value.
Note: vsupply: dc value used for op instead of transient time=0 value.

No. of Data Rows : 27060
Reset re-loads circuit * mudprobe array of 16 model channels sharing one reference

Circuit: * mudprobe array of 16 model channels sharing one reference

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
 Reference value :  9.34456e-03 Reference value :  7.95146e-02 Reference value :  1.48475e-01 Reference value :  2.21515e-01
No. of Data Rows : 27060
reference_resistance = 100 ohm
window 0.26 to 0.26999 s
gain_db = 39.7908 (channel 0)
channel 0 driven, output -9.20912 mV from vref
channel 1 crosstalk_db = -36.2451, output 4.88841 mV from vref
channel 2 crosstalk_db = -36.2451, output -9.65271 mV from vref
channel 3 crosstalk_db = -36.2451, output -58.0241 mV from vref
channel 4 crosstalk_db = -36.2451, output 7.37272 mV from vref
channel 5 crosstalk_db = -36.2451, output -6.22139 mV from vref
channel 6 crosstalk_db = -36.2451, output -35.3374 mV from vref
channel 7 crosstalk_db = -36.2451, output -2.22663 mV from vref
channel 8 crosstalk_db = -36.2451, output -8.64607 mV from vref
channel 9 crosstalk_db = -36.2451, output -10.7279 mV from vref
channel 10 crosstalk_db = -36.2451, output -18.5962 mV from vref
channel 11 crosstalk_db = -36.2451, output -3.25016 mV from vref
channel 12 crosstalk_db = -36.2451, output -41.2501 mV from vref
channel 13 crosstalk_db = -36.2451, output -24.2624 mV from vref
channel 14 crosstalk_db = -36.2451, output -33.7177 mV from vref
channel 15 crosstalk_db = -36.2451, output -1.69996 mV from vref
worst_crosstalk_db = -36.2451
Note: Simulation executed from .control section 
```

Worst crosstalk into the other channels, from the model: 1 ohm -73.964 dB, 10 ohm -54.1978 dB, 100 ohm -36.2451 dB.
