* mudprobe_lfp bench fixture

* The deck drives these nodes: vdd (supply), vss (ground return), sig (electrode
* signal), vref_source (reference), settle_source (settle_n level) and clock_source
* (chop_clk level or square wave).
.include ../circuit/mudprobe_lfp.spice

* CHANNEL
xdut vdd vss in vref out trim0 trim1 trim2 settle_n chop_clk mudprobe_lfp

* SURROUNDINGS
.include surroundings.spice

* CHOP CLOCK
* The column's clock reaches chop_clk through 1 kohm. A chopping deck drives clock_source
* with a square wave of 2 ns edges at f_chop; a static deck holds it at vdd for phase 1
* or at vss for phase 2.
.param f_chop=50k
.param edge=2n
rclock clock_source chop_clk 1k

* BIAS MONITOR
.include monitor.spice
xmonitor vdd vss xdut.pb mudprobe_bias_monitor

* OPERATING POINT
* ngspice takes nodesets as initial voltages in a uic transient, so a deck that powers
* up from 0 V sets nodeset_scale to 0.
.param nodeset_scale=1
.nodeset v(xdut.pb)={nodeset_scale*(vdd-1.08)} v(xdut.nb)={nodeset_scale*0.57}
+ v(in)={nodeset_scale*vdd/2} v(out)={nodeset_scale*vdd/2}
