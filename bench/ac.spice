* mudprobe gain and high corner

.include bench/fixture.spice

vground vss 0 0
vsupply vdd vss {vdd}
vreference vref_source vss {vdd/2}
vsignal sig vss dc 0 ac 1
vsettle settle_source vss {vdd}

.save @e.xmonitor.ecopy[i] v(in) v(vref) v(sample) v(sig)

.control

* OPERATING POINT CHECK
* A bias off by more than half, or `in` more than 1 mV from vref, moves the measuring
* frequency out of the sweep, so the measures fail and the run is void.
op
let rb_current = @e.xmonitor.ecopy[i]
let input_error = abs(v(in) - v(vref))
let valid = (abs(rb_current - 1e-6) lt 0.5e-6) and (input_error lt 1e-3)
let reference_hz = 1e3 + 1e12*(1 - valid)
set reference = $&reference_hz
echo "rb current $&rb_current A, input error $&input_error V"

* RESPONSE
ac dec 50 1 10meg
let gain = db(v(sample)/v(sig))
meas ac gain_db find gain at=$reference

* HIGH CORNER
let corner_level = gain_db - 3.0103
set level = $&corner_level
meas ac f_high_hz when gain=$level fall=1

.endc

.end
