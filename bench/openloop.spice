* mudprobe op-amp open loop

* SUPPLY AND REFERENCE
vground vss 0 0
vsupply vdd vss {vdd}

* The op-amp draws its supply through a sensing source, so supply_ua leaves out the bias.
vopamp vdd vdd_opamp 0
vreference vref vss {vdd/2}

* BLOCKS
* The bias and divider are included for a configuration that lists the op-amp alone;
* where they are listed cells, signoff drops these copies.
.include circuit/bias.spice
.include circuit/divider.spice
xbias vdd vss pb nb mudprobe_bias
xopamp vdd_opamp vss inp inn out pb mudprobe_opamp
xdivider out fb vref vss mudprobe_divider

* BIAS MONITOR
.include bench/monitor.spice
xmonitor vdd vss pb mudprobe_bias_monitor

* LOAD
rsample out sample 1k
csample sample vss 2p

* INPUT
vinput inp vss dc {vdd/2} ac 1

* DC FEEDBACK
* The divider closes the loop through 1 GH, so out rests where the channel puts it,
* while 1 F holds inn at AC ground from well below 1 Hz.
lfeedback fb inn 1g
cground inn vref 1

* TAIL REPLICA
* One tail unit outside the op-amp, at the tail's gate and drain voltages, gives the tail's
* saturation voltage, because an extracted op-amp's own devices are renumbered.
etail_copy tail_copy vss xopamp.tail vss 1
xtail_replica tail_copy pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

.nodeset v(pb)={vdd-1.08} v(nb)=0.57 v(out)={vdd/2}

.save v(vdd) v(out) v(xopamp.tail) v(xopamp.first) v(xopamp.mirror) i(vopamp) @e.xmonitor.ecopy[i]
+ @m.xtail_replica.msky130_fd_pr__pfet_01v8[vdsat]

.control

* OPERATING POINT
* The figures below use the check frequency, which lies outside the sweep when the
* R_B current is off 1 uA by more than half, so their measures fail.
op
let rb_current = @e.xmonitor.ecopy[i]
set check_hz = 1
if abs(rb_current - 1e-6) gt 0.5e-6
  echo "operating point invalid, R_B current off by more than half"
  set check_hz = 1e30
end
let vdsat_tail = abs(@m.xtail_replica.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = v(vdd) - v(xopamp.tail) - vdsat_tail
let supply = i(vopamp)
let tail_v = v(xopamp.tail)
let out_v = v(out)
echo "operating point: R_B $&rb_current A, tail $&tail_v V, out $&out_v V, tail vdsat $&vdsat_tail V"

* OPEN-LOOP RESPONSE
* GBW is |A| times f at 100 kHz, on the single-pole slope, because the mirror's large gate
* area puts the second pole below the unity-gain frequency; f_high follows this product.
ac dec 40 0.1 1g
let gain = vdb(out)
let phase = 180*cph(out)/pi
meas ac a0 find gain at=$check_hz
meas ac gain_100k find gain at=100k
meas ac unity when gain=0 fall=1
meas ac unity_phase find phase when gain=0 fall=1

* LOWEST STABLE CLOSED-LOOP GAIN
* A feedback network of gain G that loads nothing crosses over where |A| = G, so the op-amp
* keeps 60 degrees for every G at or above |A| where its own phase reaches -120 degrees. A
* resistive divider adds a pole with the pair's gate capacitance and needs more gain.
meas ac gain_at_120 find gain when phase=-120 fall=1
let a0_db = a0
let gbw_mhz = 0.1*10^(gain_100k/20) + 0*a0
let phase_margin_unity_deg = 180 + unity_phase
let min_gain_60deg_db = gain_at_120
let headroom_v = op1.headroom + 0*a0
let supply_ua = op1.supply*1e6 + 0*a0
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "phase_margin_unity_deg = $&phase_margin_unity_deg"
echo "min_gain_60deg_db = $&min_gain_60deg_db"
echo "headroom_v = $&headroom_v"
echo "supply_ua = $&supply_ua"

.endc

.end
