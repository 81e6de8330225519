* mudprobe input-referred noise

.include bench/fixture.spice

vground vss 0 0
vsupply vdd vss {vdd}
vreference vref_source vss {vdd/2}
vsignal sig vss dc 0 ac 1
vsettle settle_source vss {vdd}

.save @e.xmonitor.ecopy[i] v(in) v(vref) v(sample) v(sig) inoise_total onoise_total

.control

* OPERATING POINT CHECK
* An invalid point moves the check frequency out of the sweep, so the check measure
* fails and the figure that adds it is void.
op
let rb_current = @e.xmonitor.ecopy[i]
let input_error = abs(v(in) - v(vref))
let valid = (abs(rb_current - 1e-6) lt 0.5e-6) and (input_error lt 1e-3)
let reference_hz = 1e3 + 1e12*(1 - valid)
set reference = $&reference_hz
echo "rb current $&rb_current A, input error $&input_error V"

* NOISE REFERRED TO THE ELECTRODE
* inoise_total is in volts rms, as a 1 Mohm divider run on this ngspice showed.
noise v(sample) vsignal dec 50 300 7.5k
setplot noise2
set input_total = $&inoise_total
set output_total = $&onoise_total

* CHECK
ac lin 3 900 1.1k
meas ac check find v(sample) at=$reference
let in_uvrms = 1e6*$input_total + 0*check
echo "in_uvrms = $&in_uvrms"
echo "output noise $output_total V rms"

.endc

.end
