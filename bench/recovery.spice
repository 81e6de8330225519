* mudprobe recovery from an electrode step with a settle pulse

.include bench/fixture.spice

* The electrode's potential steps by {step} at 1 ms, and settle_n is pulsed low for 1 ms
* from the step. recovery_us runs from the step to the last time in the run, release
* included, that the sampled output is 1 mV from where it rested before the step.
.param step=-0.2
vground vss 0 0
vsupply vdd vss {vdd}
vreference vref_source vss {vdd/2}
vsignal sig vss dc 0 pwl(0 0 1m 0 1.001m {step})
vsettle settle_source vss dc {vdd} pwl(0 {vdd} 1m {vdd} 1.0001m 0 2m 0 2.0001m {vdd})

.save @e.xmonitor.ecopy[i] v(in) v(vref) v(sample)

.control

* OPERATING POINT CHECK
* An invalid point moves the step's time out of the run, so the measures fail.
op
let rb_current = @e.xmonitor.ecopy[i]
let input_error = abs(v(in) - v(vref))
let valid = (abs(rb_current - 1e-6) lt 0.5e-6) and (input_error lt 1e-3)
let step_s = 1m + 1*(1 - valid)
set step_time = $&step_s
echo "rb current $&rb_current A, input error $&input_error V"

* BOTH STEPS
foreach size -0.2 0.2
  alterparam step=$size
  reset
  tran 0.2u 4m
  meas tran rest find v(sample) at=0.9m
  let error = abs(v(sample) - rest)
  meas tran settled when error=1m fall=last from=$step_time
  let recovery_us = 1e6*(settled - $step_time)
  echo "recovery_us = $&recovery_us"
end

.endc

.end
