* ideal stand-ins for the mudprobe_lfp cells

* SHARED CELLS
* Bias, monitor unit and divider are the AP channel's stand-ins.
.include ideal_cells.spice

* LFP CLAMP
* Conductance (8 + code) / 12 of 1 / 0.5 Gohm, so f_low is (8 + code) / 12 x 0.3183 Hz with 1 nF.
.subckt mudprobe_clamp_lfp vss inp vref nb trim0 trim1 trim2 settle_n
bclamp inp vref i = v(inp, vref) * (8 + (v(trim0) + 2*v(trim1) + 4*v(trim2)) / {vdd}) / (12 * 0.5e9)
rleg_top vref vg 1meg
rleg_bottom vg vss 1meg
.ends mudprobe_clamp_lfp

* CHOPPED OP-AMP
* A static path from inp to mid-supply conducts in phase 2 only, 1 / 5 Gohm with p2 at vdd,
* so phase 2's corner lies 0.0318 Hz above phase 1's.
.subckt mudprobe_chopamp vdd vss inp inn out top_reference pb p1 p1_n p2 p2_n
eamp out vss inp inn 1e5
vmid mid vss {vdd/2}
bpath inp mid i = v(inp, mid) * v(p2, vss) / ({vdd} * 5e9)
.ends mudprobe_chopamp

* PHASE GENERATOR
* Ideal followers of chop_clk, which draw no current from it.
.subckt mudprobe_chopclk vdd vss chop_clk p1 p1_n p2 p2_n
ep1 p1 vss chop_clk vss 1
ep1_n p1_n vss vdd chop_clk 1
ep2 p2 vss vdd chop_clk 1
ep2_n p2_n vss chop_clk vss 1
.ends mudprobe_chopclk
