* mudprobe bench fixture

* The deck drives these nodes: vdd (supply), vss (ground return), sig (electrode
* signal), vref_source (reference) and settle_source (settle_n level).
.include ../circuit/mudprobe.spice

.param vdc=0
.param code=4
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}

* CHANNEL
xdut vdd vss in vref out trim0 trim1 trim2 settle_n mudprobe

* ELECTRODE
velectrode electrode sig {vdc}
celectrode electrode in 1n

* LOAD
rsample out sample 1k
csample sample vss 2p

* REFERENCE
rreference vref_source vref 10

* STATIC PINS
vtrim0 trim0_level vss {bit0*vdd}
vtrim1 trim1_level vss {bit1*vdd}
vtrim2 trim2_level vss {bit2*vdd}
rtrim0 trim0_level trim0 1k
rtrim1 trim1_level trim1 1k
rtrim2 trim2_level trim2 1k
rsettle settle_source settle_n 1k

* OPERATING POINT
* ngspice takes nodesets as initial voltages in a uic transient, so a deck that powers
* up from 0 V sets nodeset_scale to 0.
.param nodeset_scale=1
.nodeset v(xdut.pb)={nodeset_scale*(vdd-1.08)} v(xdut.nb)={nodeset_scale*0.57}
+ v(in)={nodeset_scale*vdd/2} v(out)={nodeset_scale*vdd/2}
