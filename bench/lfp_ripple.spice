* mudprobe_lfp ripple at f_chop on the sampling capacitor

.include bench/lfp_fixture.spice

* SOURCES
* The clock starts high, so the operating point is phase 1's and chopping begins at once.
vground vss 0 0
vsupply vdd vss {vdd}
vreference vref_source vss {vdd/2}
vsignal sig vss 0
vsettle settle_source vss {vdd}
vclock clock_source vss pulse({vdd} 0 {0.5/f_chop} {edge} {edge} {0.5/f_chop-edge} {1/f_chop})

.save @e.xmonitor.ecopy[i] v(in) v(vref) v(sample) v(xdut.xamp.integrator)

.control

* WINDOW
* The last ten periods of a 1.2 ms run give the ripple, and the loop must have settled ten
* periods before they start. The period is the fixture's 1/f_chop.
set stop_time = 1.2e-3
set period = 20e-6
set periods = 10
set margin_periods = 10

* OPERATING POINT CHECK
* The window moves past the run's end, so every figure fails, when the R_B current is off
* 1 uA by more than half or in is more than 1 mV from vref.
op
let rb_current = @e.xmonitor.ecopy[i]
let in_error = v(in) - v(vref)
let integrator_start = v(xdut.xamp.integrator)
set integrator_start = $&integrator_start
echo "operating point: R_B $&rb_current A, in - vref $&in_error V, integrator $integrator_start V"
set offset = 0
if abs(rb_current - 1e-6) gt 0.5e-6
  echo "operating point invalid, R_B current off by more than half"
  set offset = 1
end
if abs(in_error) gt 1e-3
  echo "operating point invalid, in more than 1 mV from vref"
  set offset = 1
end

* CHOPPING TRANSIENT
tran 0.1u $stop_time 0 0.2u

* LOOP SETTLING
* The integrator's final value is its mean over the last period, and the loop has settled
* once it stays within 3 mV of it. A sample whose integrator starts within that band prints 0.
let period = $period
let periods = $periods
let stop_time = $stop_time
let window_from_us = 1e6*(stop_time - periods*period)
let last_from = stop_time - period
meas tran integrator_final avg v(xdut.xamp.integrator) from=$&last_from to=$stop_time
let integrator_error = abs(v(xdut.xamp.integrator) - integrator_final)
meas tran error_peak max integrator_error
let loop_settle_us = 0
if error_peak gt 3e-3
  meas tran settle_time when integrator_error=3m fall=last
  let loop_settle_us = 1e6*settle_time
end
echo "integrator from $integrator_start V to $&integrator_final V"
echo "loop_settle_us = $&loop_settle_us"

* SETTLING MARGIN
* A sample whose loop settles inside the window, or less than the margin before it, is not
* at rest there. Its window moves past the run's end, so out_mvpp fails as unmeasured.
let latest_us = 1e6*(stop_time - (periods + $margin_periods)*period)
echo "window from $&window_from_us us, loop settled by $&latest_us us at the latest"
if loop_settle_us gt latest_us
  echo "loop settles at $&loop_settle_us us, too late for the window, ripple unmeasured"
  set offset = 1
end

* RIPPLE OVER THE LAST WHOLE PERIODS
* Each period's mean is taken off that period's samples, which removes the slow drift, and
* out_mvpp spans the highest and lowest of what is left.
let window_start = stop_time - periods*period + $offset
let highest = -1
let lowest = 1
let k = 0
while k lt periods
  let from_s = window_start + k*period
  let to_s = from_s + period
  meas tran period_mean avg v(sample) from=$&from_s to=$&to_s
  meas tran period_max max v(sample) from=$&from_s to=$&to_s
  meas tran period_min min v(sample) from=$&from_s to=$&to_s
  if period_max - period_mean gt highest
    let highest = period_max - period_mean
  end
  if period_min - period_mean lt lowest
    let lowest = period_min - period_mean
  end
  let k = k + 1
end
let out_mvpp = 1000*(highest - lowest) + 0*period_mean
echo "out_mvpp = $&out_mvpp"

.endc

.end
