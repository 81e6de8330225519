* mudprobe input offset

.include bench/fixture.spice

* settle_n is held low, so `in` sits on vref and the output rests at vref + 100 Vos.
vground vss 0 0
vsupply vdd vss {vdd}
vreference vref_source vss {vdd/2}
vsignal sig vss 0
vsettle settle_source vss 0

.save @e.xmonitor.ecopy[i] v(in) v(vref) v(out) v(xdut.fb)

.control

* OPERATING POINT CHECK
* An invalid point moves the check time out of the run, so the check measure fails
* and the figure that adds it is void.
op
let rb_current = @e.xmonitor.ecopy[i]
let input_error = abs(v(in) - v(vref))
let valid = (abs(rb_current - 1e-6) lt 0.5e-6) and (input_error lt 1e-3)
let check_s = 1m + 1e6*(1 - valid)
set check_time = $&check_s
echo "rb current $&rb_current A, input error $&input_error V"

* SETTLED OUTPUT
tran 1u 2m
meas tran check find v(in) at=$check_time
let output_offset = v(out) - v(vref)
meas tran settled avg output_offset from=1.5m to=2m
let vos_mv = 1e3*settled/100 + 0*check
echo "vos_mv = $&vos_mv"

.endc

.end
