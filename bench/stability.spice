* mudprobe channel loop stability

* The channel top has no port between the op-amp output and the divider, so this deck
* builds the channel from its four blocks inside the shared surroundings and opens the
* loop there with a series voltage source.

* SUPPLY, REFERENCE AND SETTLE LEVEL
vground vss 0 0
vsupply vdd vss {vdd}
vreference vref_source vss {vdd/2}
vsignal sig vss 0
vsettle settle_source vss {vdd}

* CHANNEL
xbias vdd vss pb nb mudprobe_bias
xclamp vss in vref nb trim0 trim1 trim2 settle_n mudprobe_clamp
xopamp vdd vss in fb amp pb mudprobe_opamp
xdivider out fb vref vss mudprobe_divider

* BIAS MONITOR
.include bench/monitor.spice
xmonitor vdd vss pb mudprobe_bias_monitor

* LOOP BREAK
* The op-amp's output impedance near the crossover is a few kohm against the divider's
* 500 kohm, so a series voltage source alone reads the loop gain.
vinject out amp dc 0 ac 1

* SURROUNDINGS
.include bench/surroundings.spice

* OPERATING POINT
.nodeset v(pb)={vdd-1.08} v(nb)=0.57 v(in)={vdd/2} v(out)={vdd/2}

.save v(in) v(vref) v(out) v(amp) v(xopamp.tail) @e.xmonitor.ecopy[i]

.control

* OPERATING POINT CHECK
* The crossover search starts at the check frequency, which lies outside the sweep when
* the R_B current is off 1 uA by more than half or in is more than 1 mV from vref.
op
let rb_current = @e.xmonitor.ecopy[i]
let in_error = abs(v(in) - v(vref))
let tail_v = v(xopamp.tail)
echo "operating point: R_B $&rb_current A, in - vref $&in_error V, tail $&tail_v V"
set check_hz = 1
if abs(rb_current - 1e-6) gt 0.5e-6
  echo "operating point invalid, R_B current off by more than half"
  set check_hz = 1e30
end
if in_error gt 1e-3
  echo "operating point invalid, in more than 1 mV from vref"
  set check_hz = 1e30
end

* LOOP GAIN
ac dec 40 1 100meg
let loop = -v(amp)/v(out)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac loop_low find loop_db at=$check_hz
meas ac crossover when loop_db=0 fall=1
meas ac crossover_phase find loop_phase when loop_db=0 fall=1
let phase_margin_deg = 180 + crossover_phase + 0*loop_low
echo "phase_margin_deg = $&phase_margin_deg"

.endc

.end
