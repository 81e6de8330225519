* mudprobe_lfp gain and high corner in both static phases

.include bench/lfp_fixture.spice

* The clock is held at vdd for phase 1 and at vss for phase 2.
* Each phase's gain reference moves outside the sweep, so its figures fail, when the R_B current
* is off by more than half, in is more than 1 mV from vref, or the ripple loop's integrator sits
* within 0.2 V of a rail.
.param clock_level=1
vground vss 0 0
vsupply vdd vss {vdd}
vreference vref_source vss {vdd/2}
vsignal sig vss dc 0 ac 1
vsettle settle_source vss {vdd}
vclock clock_source vss {clock_level*vdd}

.save @e.xmonitor.ecopy[i] v(vdd) v(in) v(vref) v(sample) v(sig) v(xdut.xamp.integrator)

.control

* PHASE 1
op
let rb_current = @e.xmonitor.ecopy[i]
let input_error = abs(v(in) - v(vref))
let integrator_v = v(xdut.xamp.integrator)
let integrator_clear = (integrator_v gt 0.2) and (integrator_v lt v(vdd) - 0.2)
let valid = (abs(rb_current - 1e-6) lt 0.5e-6) and (input_error lt 1e-3) and integrator_clear
let reference_hz = 100 + 1e12*(1 - valid)
set reference = $&reference_hz
echo "phase 1 operating point: R_B $&rb_current A, in - vref $&input_error V, integrator $&integrator_v V"
ac dec 50 0.01 10meg
let gain = db(v(sample)/v(sig))
meas ac gain_db find gain at=$reference
let corner_level = gain_db - 3.0103
set level = $&corner_level
meas ac f_high_hz when gain=$level fall=last

* PHASE 2
alterparam clock_level=0
reset
op
let rb_current = @e.xmonitor.ecopy[i]
let input_error = abs(v(in) - v(vref))
let integrator_v = v(xdut.xamp.integrator)
let integrator_clear = (integrator_v gt 0.2) and (integrator_v lt v(vdd) - 0.2)
let valid = (abs(rb_current - 1e-6) lt 0.5e-6) and (input_error lt 1e-3) and integrator_clear
let reference_hz = 100 + 1e12*(1 - valid)
set reference = $&reference_hz
echo "phase 2 operating point: R_B $&rb_current A, in - vref $&input_error V, integrator $&integrator_v V"
ac dec 50 0.01 10meg
let gain = db(v(sample)/v(sig))
meas ac gain_db find gain at=$reference
let corner_level = gain_db - 3.0103
set level = $&corner_level
meas ac f_high_hz when gain=$level fall=last

.endc

.end
