* mudprobe channel top

.subckt mudprobe vdd vss in vref out trim0 trim1 trim2 settle_n

* BIAS
xbias vdd vss pb nb mudprobe_bias

* CLAMP AND SETTLE SWITCH
xclamp vss in vref nb trim0 trim1 trim2 settle_n mudprobe_clamp

* AMPLIFIER
xopamp vdd vss in fb out pb mudprobe_opamp

* FEEDBACK DIVIDER
xdivider out fb vref vss mudprobe_divider

.ends mudprobe
