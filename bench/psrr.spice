* mudprobe supply rejection

.include bench/fixture.spice

* Every source is referred to ground, not to vss, so a vss ripple reaches the channel alone.
vground vss 0 dc 0 ac 0
vsupply vdd 0 dc {vdd} ac 0
vreference vref_source 0 dc {vdd/2} ac 0
vsignal sig 0 dc 0 ac 1
vsettle settle_source 0 {vdd}

.save @e.xmonitor.ecopy[i] v(in) v(vref) v(sample)

.control

* OPERATING POINT CHECK
* An invalid point moves the measuring frequency out of the sweep, so the measures fail.
op
let rb_current = @e.xmonitor.ecopy[i]
let input_error = abs(v(in) - v(vref))
let valid = (abs(rb_current - 1e-6) lt 0.5e-6) and (input_error lt 1e-3)
let reference_hz = 1e3 + 1e12*(1 - valid)
set reference = $&reference_hz
echo "rb current $&rb_current A, input error $&input_error V"

* GAIN FROM THE ELECTRODE
ac lin 3 900 1.1k
let signal_gain = mag(v(sample))
meas ac gain_signal find signal_gain at=$reference
set gain_signal = $&gain_signal

* GAIN FROM VDD
alter @vsignal[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 3 900 1.1k
let supply_gain = mag(v(sample))
meas ac gain_vdd find supply_gain at=$reference
set gain_vdd = $&gain_vdd

* GAIN FROM VSS
alter @vsupply[acmag] = 0
alter @vground[acmag] = 1
ac lin 3 900 1.1k
let ground_gain = mag(v(sample))
meas ac gain_vss find ground_gain at=$reference
set gain_vss = $&gain_vss

* GAIN FROM VDD WITH A TRACKING REFERENCE
* The reference follows vdd/2, as an unfiltered column reference would.
alter @vground[acmag] = 0
alter @vsupply[acmag] = 1
alter @vreference[acmag] = 0.5
ac lin 3 900 1.1k
let tracking_gain = mag(v(sample))
meas ac gain_tracking find tracking_gain at=$reference
set gain_tracking = $&gain_tracking

* REJECTION
* Each run leaves its measure in its own plot, so the levels travel as variables.
let vdd_db = 20*log10($gain_signal/$gain_vdd)
let vss_db = 20*log10($gain_signal/$gain_vss)
let vdd_tracking_db = 20*log10($gain_signal/$gain_tracking)
echo "vdd_db = $&vdd_db"
echo "vss_db = $&vss_db"
echo "vdd_tracking_db = $&vdd_tracking_db"

.endc

.end
