* mudprobe supply ripple

.include bench/fixture.spice

* SUPPLY THROUGH 1 OHM
* 20 mVpp square at 1 MHz with 2 ns edges, centred on the corner's supply
vground vss 0 0
vsource supply_source vss dc {vdd} pulse({vdd-10m} {vdd+10m} 0 2n 2n 498n 1u)
rsupply supply_source vdd 1
vreference vref_source vss {vdd/2}
vsignal sig vss 0
vsettle settle_source vss {vdd}

.save @e.xmonitor.ecopy[i] v(in) v(vref) v(sample)

.control

* OPERATING POINT CHECK
* An invalid point moves the check time out of the run, so the check measure fails
* and the figure that adds it is void.
op
let rb_current = @e.xmonitor.ecopy[i]
let input_error = abs(v(in) - v(vref))
let valid = (abs(rb_current - 1e-6) lt 0.5e-6) and (input_error lt 1e-3)
let check_s = 10u + 1e6*(1 - valid)
set check_time = $&check_s
echo "rb current $&rb_current A, input error $&input_error V"

* RIPPLE ON THE SAMPLING CAPACITOR
* The first 40 us let the ripple's mean shift on the bias nets die away.
tran 5n 60u
meas tran check find v(sample) at=$check_time
meas tran sample_high max v(sample) from=40u to=60u
meas tran sample_low min v(sample) from=40u to=60u
let out_mvpp = 1e3*(sample_high - sample_low) + 0*check
echo "out_mvpp = $&out_mvpp"

.endc

.end
