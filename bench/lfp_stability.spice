* mudprobe_lfp channel loop stability in both static phases

* The variant's top has no port between the op-amp output and the divider, so this deck
* builds the channel from its five blocks inside the shared surroundings and opens the
* loop there, at the op-amp's output, with a series voltage source and a shunt current
* source.

* SUPPLY, REFERENCE, SETTLE LEVEL AND CLOCK
* The clock is held at vdd for phase 1 and at vss for phase 2.
.param clock_level=1
vground vss 0 0
vsupply vdd vss {vdd}
vreference vref_source vss {vdd/2}
vsignal sig vss 0
vsettle settle_source vss {vdd}
vclock clock_source vss {clock_level*vdd}
rclock clock_source chop_clk 1k

* CHANNEL
xbias vdd vss pb nb mudprobe_bias
xclock vdd vss chop_clk p1 p1_n p2 p2_n mudprobe_chopclk
xclamp vss in vref nb trim0 trim1 trim2 settle_n mudprobe_clamp_lfp
xamp vdd vss in fb amp vref pb p1 p1_n p2 p2_n mudprobe_chopamp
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

.save v(vdd) v(in) v(vref) v(out) v(amp) i(vinject) v(xamp.integrator) v(xamp.integrator_mirror) v(xamp.hold_a) v(xamp.hold_b) v(xamp.common) v(xamp.leg_x) v(xamp.leg_y) v(xamp.first) v(xamp.gate) @e.xmonitor.ecopy[i]

.control

* HELD PHASES
foreach phase 1 2
  let level = 2 - $phase
  alterparam clock_level=$&level
  reset

  * OPERATING POINT CHECK
  * The crossover search starts at the check frequency, which lies outside the sweep when
  * the R_B current is off 1 uA by more than half, in is more than 1 mV from vref, or the
  * ripple loop's integrator sits within 0.2 V of a rail.
  op
  let rb_current = @e.xmonitor.ecopy[i]
  let in_error = v(in) - v(vref)
  let integrator_v = v(xamp.integrator)
  let supply_v = v(vdd)
  echo "phase $phase operating point: R_B $&rb_current A, in - vref $&in_error V, integrator $&integrator_v V"
  set check_hz = 1
  if abs(rb_current - 1e-6) gt 0.5e-6
    echo "phase $phase operating point invalid, R_B current off by more than half"
    set check_hz = 1e30
  end
  if abs(in_error) gt 1e-3
    echo "phase $phase operating point invalid, in more than 1 mV from vref"
    set check_hz = 1e30
  end
  if (integrator_v lt 0.2) or (integrator_v gt supply_v - 0.2)
    echo "phase $phase operating point invalid, integrator within 0.2 V of a rail"
    set check_hz = 1e30
  end

  * VOLTAGE INJECTION
  alter vinject acmag=1
  alter iinject acmag=0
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
  * The unwrapped phase can gain whole turns on its way, so the crossover phase is taken into
  * -180 to 180 deg. A loop whose phase at the check frequency lies more than 90 deg from a
  * whole turn feeds back positively, and its margin is voided, because the wrapped figure
  * would read high.
  let voltage_loop = {$voltage_plot}.voltage_ratio
  let loop = (voltage_loop*current_ratio - 1)/(voltage_loop + current_ratio + 2)
  let loop_db = db(loop)
  let loop_phase = 180*cph(loop)/pi
  meas ac loop_low find loop_db at=$check_hz
  meas ac phase_low find loop_phase at=$check_hz
  let low_turns = floor((phase_low + 180)/360)
  let feedback_hz = $check_hz
  if abs(phase_low - 360*low_turns) gt 90
    echo "loop invalid, positive feedback at the check frequency"
    let feedback_hz = 1e30
  end
  meas ac negative_feedback find loop_db at=$&feedback_hz
  meas ac crossover when loop_db=0 fall=1
  meas ac crossover_phase find loop_phase when loop_db=0 fall=1
  let turns = floor((crossover_phase + 180)/360)
  let phase_margin_deg = 180 + crossover_phase - 360*turns + 0*loop_low + 0*negative_feedback
  echo "phase $phase crossover $&crossover Hz"
  echo "phase_margin_deg = $&phase_margin_deg"
end

.endc

.end
