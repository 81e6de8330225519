* mudprobe bench fixture

* The deck drives these nodes: vdd (supply), vss (ground return), sig (electrode
* signal), vref_source (reference) and settle_source (settle_n level).
.include ../circuit/mudprobe.spice

* CHANNEL
xdut vdd vss in vref out trim0 trim1 trim2 settle_n mudprobe

* SURROUNDINGS
.include surroundings.spice

* BIAS MONITOR
.include monitor.spice
xmonitor vdd vss xdut.pb mudprobe_bias_monitor

* OPERATING POINT
* ngspice takes nodesets as initial voltages in a uic transient, so a deck that powers
* up from 0 V sets nodeset_scale to 0.
.param nodeset_scale=1
.nodeset v(xdut.pb)={nodeset_scale*(vdd-1.08)} v(xdut.nb)={nodeset_scale*0.57}
+ v(in)={nodeset_scale*vdd/2} v(out)={nodeset_scale*vdd/2}
