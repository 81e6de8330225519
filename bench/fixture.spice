* mudprobe bench fixture

* The deck drives these nodes: vdd (supply), vss (ground return), sig (electrode
* signal), vref_source (reference) and settle_source (settle_n level).
.include ../circuit/mudprobe.spice

* CHANNEL
xdut vdd vss in vref out trim0 trim1 trim2 settle_n mudprobe

* SURROUNDINGS
.include surroundings.spice

* BIAS MONITOR
* A copy of one of the four nb diode units, its drain held at nb, carries a quarter of the
* R_B current. Benches read the bias from it, because extraction renumbers the bias's resistors.
emonitor monitor vss xdut.nb vss 1
xmonitor monitor xdut.nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OPERATING POINT
* ngspice takes nodesets as initial voltages in a uic transient, so a deck that powers
* up from 0 V sets nodeset_scale to 0.
.param nodeset_scale=1
.nodeset v(xdut.pb)={nodeset_scale*(vdd-1.08)} v(xdut.nb)={nodeset_scale*0.57}
+ v(in)={nodeset_scale*vdd/2} v(out)={nodeset_scale*vdd/2}
