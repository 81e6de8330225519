* mudprobe_lfp channel top

.subckt mudprobe_lfp vdd vss in vref out trim0 trim1 trim2 settle_n chop_clk

* BIAS
xbias vdd vss pb nb mudprobe_bias

* CHOPPER PHASES
xclock vdd vss chop_clk p1 p1_n p2 p2_n mudprobe_chopclk

* CLAMP AND SETTLE SWITCH
xclamp vss in vref nb trim0 trim1 trim2 settle_n mudprobe_clamp_lfp

* CHOPPED AMPLIFIER
xamp vdd vss in fb out vref pb p1 p1_n p2 p2_n mudprobe_chopamp

* FEEDBACK DIVIDER
xdivider out fb vref vss mudprobe_divider

.ends mudprobe_lfp
