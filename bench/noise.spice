* mudprobe input-referred noise

.include bench/fixture.spice

vground vss 0 0
vsupply vdd vss {vdd}
vreference vref_source vss {vdd/2}
vsignal sig vss dc 0 ac 1
vsettle settle_source vss {vdd}

* Save all, since only all keeps each device's noise and extraction renumbers the devices.
.save all @e.xmonitor.ecopy[i]

.control
set filetype=binary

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

* SUPPLY CURRENT
* From the channel's own supply, since the bias monitor draws from a copy of vdd.
let supply_current = -i(vsupply)
echo "supply current $&supply_current A"
write noise.raw valid supply_current

* NOISE REFERRED TO THE ELECTRODE
* inoise_total is in volts rms, as a 1 Mohm divider run on this ngspice showed.
* A sweep of 50 a decade from 300 Hz has no point at 7.5 kHz, so it runs on to its first
* step above, 7.54 kHz, and in_uvrms and the shares cover the whole band and 0.5% more.
noise v(sample) vsignal dec 50 300 7.6k 1
setplot noise2
set input_total = $&inoise_total
set output_total = $&onoise_total

* EACH DEVICE'S NOISE
* With a points-per-summary, ngspice integrates each device's noise referred to the electrode
* into this plot. Write this plot alone, because every device's spectrum would make the raw
* file four times as large.
set appendwrite
write noise.raw all
unset appendwrite

* CHECK
ac lin 3 900 1.1k
meas ac check find v(sample) at=$reference
let in_uvrms = 1e6*$input_total + 0*check
echo "in_uvrms = $&in_uvrms"
echo "output noise $output_total V rms"

.endc

.end
