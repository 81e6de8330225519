* mudprobe low corner at the untrimmed code

.include bench/fixture.spice

* BLOCKS
* The op-amp, bias and divider are included for a configuration that lists the clamp alone;
* where they are listed cells, signoff drops these copies.
.include circuit/opamp.spice
.include circuit/bias.spice
.include circuit/divider.spice

vground vss 0 0
vsupply vdd vss {vdd}
vreference vref_source vss {vdd/2}
vsignal sig vss dc 0 ac 1
vsettle settle_source vss {vdd}

.save @e.xmonitor.ecopy[i] v(in) v(vref) v(sample) v(sig)

.control

* OPERATING POINT CHECK
* A bias off by more than half, or `in` more than 1 mV from vref, moves the reference
* frequency out of the sweep, so the measures fail and the run is void.
op
let rb_current = @e.xmonitor.ecopy[i]
let input_error = abs(v(in) - v(vref))
let valid = (abs(rb_current - 1e-6) lt 0.5e-6) and (input_error lt 1e-3)
let reference_hz = 1e3 + 1e12*(1 - valid)
set reference = $&reference_hz
echo "rb current $&rb_current A, input error $&input_error V"

* RESPONSE
ac dec 50 0.01 10k
let gain = db(v(sample)/v(sig))
meas ac gain_db find gain at=$reference

* LOW CORNER
let corner_level = gain_db - 3.0103
set level = $&corner_level
meas ac f_low_hz when gain=$level rise=1

.endc

.end
