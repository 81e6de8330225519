* mudprobe bias monitor

* A copy of the bias's pb diode unit, its drain held at pb and its source at a copy of vdd,
* carries the R_B current. Benches read the bias from it, because extraction renumbers the
* bias's resistors, and its supply copy keeps its current out of the power figures.
.subckt mudprobe_bias_monitor vdd vss pb
esupply supply vss vdd vss 1
ecopy copy vss pb vss 1
xunit copy pb supply supply sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends mudprobe_bias_monitor
