# Operating-point check of the ac bench

Written by make op-check, which copies what each command below printed.

Each copy of the project under build/op_check/ takes deliberate test bugs from tests/cases/, is built, and runs the ac bench at tt on the extracted netlists. The bench reads the R_B current from the bias monitor and the distance of `in` from vref at the operating point. It moves its measuring frequency out of the sweep, and so voids the run, when the current is off by more than half or `in` is more than 1 mV from vref.

## Copy 1, the bias without its start-up injector, nodesets at the dead state

```
$ rm -rf build/op_check/dead_nodesets
$ mkdir -p build/op_check/dead_nodesets
$ git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t build/op_check/dead_nodesets
$ cd build/op_check/dead_nodesets
$ patch -p1 < ../../../tests/cases/fault_no_startup.patch
patching file circuit/bias.spice
patching file layout/bias.py
$ patch -p1 < ../../../tests/cases/fault_dead_nodesets.patch
patching file bench/fixture.spice
$ NO_COLOR=1 make --no-print-directory build
python3 circuit/divider.py build/circuit/divider.spice
python3 layout/opamp.py build/gds
python3 layout/clamp.py build/gds
python3 layout/bias.py build/gds
python3 layout/divider.py build/gds
python3 layout/channel.py build/gds
GDS=build/gds/mudprobe.gds LEF=build/lef/mudprobe.lef magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl > build/lef/mudprobe.log 2>&1 || { cat build/lef/mudprobe.log; exit 1; }
openvaf model/mudprobe.va -o build/model/mudprobe.osdi
Finished building mudprobe.va in 0.13s
$ signoff sim signoff/mudprobe.toml ac --corner tt -j 2
ac tt: gain_db=39.907, f_high_hz=17102
row gain_1k, met: 39.90669 dB (at least 39.3, at most 40.7) at tt
row f_high, met: 17101.81 Hz (at least 7500) at tt
Not a sign-off. Configured netlists; runs in build/signoff/mudprobe.sim.ac/spec
$ grep -iE "^rb current|stepping|transient op|failed!" build/signoff/mudprobe.sim.ac/spec/ac/tt/run.log
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
rb current 1.03318E-06 A, input error 2.3317E-10 V
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
```

## Copy 2, the start-up injector kept, R_B units three times as long

```
$ rm -rf build/op_check/long_rb
$ mkdir -p build/op_check/long_rb
$ git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t build/op_check/long_rb
$ cd build/op_check/long_rb
$ patch -p1 < ../../../tests/cases/fault_long_rb.patch
patching file circuit/bias.spice
patching file layout/bias.py
patching file layout/devices.py
$ NO_COLOR=1 make --no-print-directory build
python3 circuit/divider.py build/circuit/divider.spice
python3 layout/opamp.py build/gds
python3 layout/clamp.py build/gds
python3 layout/bias.py build/gds
python3 layout/divider.py build/gds
python3 layout/channel.py build/gds
GDS=build/gds/mudprobe.gds LEF=build/lef/mudprobe.lef magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl > build/lef/mudprobe.log 2>&1 || { cat build/lef/mudprobe.log; exit 1; }
openvaf model/mudprobe.va -o build/model/mudprobe.osdi
Finished building mudprobe.va in 0.13s
$ signoff sim signoff/mudprobe.toml ac --corner tt -j 2
ac tt: ngspice: Error:  level equals what?.; see build/signoff/mudprobe.sim.ac/spec/ac/tt/run.log
row gain_1k, not measured: 1 of 1 runs gave no value: at tt, ngspice: Error:  level equals what?.; see build/signoff/mudprobe.sim.ac/spec/ac/tt/run.log
row f_high, not measured: 1 of 1 runs gave no value: at tt, ngspice: Error:  level equals what?.; see build/signoff/mudprobe.sim.ac/spec/ac/tt/run.log
Not a sign-off. Configured netlists; runs in build/signoff/mudprobe.sim.ac/spec
$ grep -iE "^rb current|stepping|transient op|failed!" build/signoff/mudprobe.sim.ac/spec/ac/tt/run.log
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
rb current 4.01368E-07 A, input error 1.94041E-09 V
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
 meas ac gain_db find gain at=1E+12 failed!
 meas ac f_high_hz when gain= fall=1 failed!
```

In copy 1 the operating point found the conducting state with 1.033 uA of R_B current, and the ac bench judged the run, with gain_db 39.907 dB and f_high_hz 17102 Hz. In copy 2 the operating point found the conducting state with 0.401 uA of R_B current, and the ac bench voided the run, leaving gain_1k and f_high not measured.
