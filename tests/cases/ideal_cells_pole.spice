* ideal stand-ins for the mudprobe cells, with a single-pole op-amp and a settle switch

* BIAS
* R_B carries vdd / (0.8 Mohm + rb_body), 1 uA at 1.8 V with rb_body = 1 Mohm, the current
* that the benches' monitor reads from pb.
.subckt mudprobe_bias vdd vss pb nb
rtop vdd pb 800k
xrb1 pb vss stand_in_resistor
rnb_top vdd nb 2.16meg
rnb nb vss 1meg
.ends mudprobe_bias

.subckt stand_in_resistor r0 r1
rbody r0 r1 {rb_body}
.ends stand_in_resistor

* MONITOR UNIT
* The benches' copy of the pb diode unit, which carries the R_B current.
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
bchannel s d i = v(s, g) / 800k
.ends sky130_fd_pr__pfet_01v8

* CLAMP
* Conductance (8 + code) / 12 of 1 / 50 Mohm, so f_low is (8 + code) / 12 x 3.183 Hz with 1 nF.
* The settle switch is 5 kohm with settle_n at vss and open with settle_n at vdd.
.subckt mudprobe_clamp vss inp vref nb trim0 trim1 trim2 settle_n
bclamp inp vref i = v(inp, vref) * (8 + (v(trim0) + 2*v(trim1) + 4*v(trim2)) / {vdd}) / (12 * 50e6)
ileak vref inp dc {clamp_leak}
bsettle inp vref i = v(inp, vref) * (1 - v(settle_n, vss) / {vdd}) / 5k
rleg_top vref vg 1meg
rleg_bottom vg vss 1meg
.ends mudprobe_clamp

* OP-AMP
* DC gain 1e4 and one pole at 100 Hz, so the gain-bandwidth is 1 MHz.
* The pole's resistor returns to vdd, which gives the stand-in a supply path.
.subckt mudprobe_opamp vdd vss inp inn out pb
gamp vdd pole inp inn 1e-4
rpole pole vdd 1e8
cpole pole vdd 15.915494p
eout out vss pole vss 1
.ends mudprobe_opamp

* DIVIDER
.subckt mudprobe_divider out fb vref vss
rtwo out fb 495k
rone fb vref 5k
.ends mudprobe_divider
