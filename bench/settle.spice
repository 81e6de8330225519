* mudprobe clamp recovery without the settle switch

.include bench/fixture.spice

* STEPS OF THE ELECTRODE POTENTIAL
* -200 mV at 10 ms, then +200 mV back to 0 V at 2.5 s
.param power_up=0
vground vss 0 0
vsupply vdd vss dc {vdd} pwl(0 {(1-power_up)*vdd} 10u {vdd})
vreference vref_source vss dc {vdd/2} pwl(0 {(1-power_up)*vdd/2} 10u {vdd/2})
vstep sig vss dc 0 pwl(0 0 10m 0 10.1m {-0.2*(1-power_up)} 2.5 {-0.2*(1-power_up)} 2.5001 0)
vsettle settle_source vss {vdd}

.save @e.xmonitor.ecopy[i] v(in) v(vref) v(sig)

.control

* OPERATING POINT CHECK
* An invalid point moves the check time out of the run, so the check measure fails
* and the figures that add it are void.
op
let rb_current = @e.xmonitor.ecopy[i]
let input_error = abs(v(in) - v(vref))
let valid = (abs(rb_current - 1e-6) lt 0.5e-6) and (input_error lt 1e-3)
let check_s = 5m + 1e6*(1 - valid)
set check_time = $&check_s
echo "rb current $&rb_current A, input error $&input_error V"

* STEPS
* A recovery that never comes within 1 mV prints no value.
tran 100u 3.5
meas tran check find v(in) at=$check_time
let input_error = abs(v(in) - v(vref))
let down_time = 0
let up_time = 0
meas tran down_time when input_error=1m fall=1 td=10.2m
meas tran up_time when input_error=1m fall=1 td=2.5002
if down_time gt 0
  let recovery_ms = 1e3*(down_time - 10m) + 0*check
  echo "recovery_ms = $&recovery_ms"
end
if up_time gt 0
  let recovery_ms = 1e3*(up_time - 2.5) + 0*check
  echo "recovery_ms = $&recovery_ms"
end

* AFTER POWER-UP
* Every node starts at 0 V and settle_n is high from the start, so `in` charges through Mp alone.
alterparam power_up=1
alterparam nodeset_scale=0
reset
tran 100u 6 uic
let input_error = abs(v(in) - v(vref))
let power_up_time = 0
meas tran power_up_time when input_error=1m fall=1 td=20u
if power_up_time gt 0
  let recovery_ms = 1e3*power_up_time
  echo "recovery_ms = $&recovery_ms"
end

.endc

.end
