* mudprobe channel loop stability

* The channel top has no port between the op-amp output and the divider, so this deck
* builds the channel from its four blocks inside the shared surroundings and opens the
* loop there, at the op-amp's output, with a series voltage source and a shunt current
* source.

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
* The op-amp's output impedance near the crossover is not small against the divider's
* 500 kohm, because the Miller capacitor ties amp to the driver legs' large gate. A series
* voltage source alone then reads the margin high, so the deck also injects a current at
* the same node and combines the two runs.
vinject out amp dc 0 ac 1
iinject vss amp dc 0 ac 0

* SURROUNDINGS
.include bench/surroundings.spice

* OPERATING POINT
.nodeset v(pb)={vdd-1.08} v(nb)=0.57 v(in)={vdd/2} v(out)={vdd/2}

.save v(in) v(vref) v(out) v(amp) i(vinject) v(xopamp.tail) @e.xmonitor.ecopy[i]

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

* VOLTAGE INJECTION
ac dec 40 1 100meg
let voltage_ratio = -v(amp)/v(out)
set voltage_plot = $curplot

* CURRENT INJECTION
* current_ratio is what flows back into the op-amp's output over what flows on into out.
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 1 100meg
let current_ratio = 1/(-i(vinject)) - 1

* LOOP GAIN
* Middlebrook's general formula, which needs no assumption on the impedances at the break.
let voltage_loop = {$voltage_plot}.voltage_ratio
let loop = (voltage_loop*current_ratio - 1)/(voltage_loop + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac loop_low find loop_db at=$check_hz
meas ac crossover when loop_db=0 fall=1
meas ac crossover_phase find loop_phase when loop_db=0 fall=1
let phase_margin_deg = 180 + crossover_phase + 0*loop_low
echo "phase_margin_deg = $&phase_margin_deg"

.endc

.end
