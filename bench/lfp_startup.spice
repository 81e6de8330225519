* mudprobe_lfp shared bias start-up

.include bench/lfp_fixture.spice

* The first run ramps the supply from 0 V in 10 us. The second starts with the supply up
* and the bias in its zero-current state (pb at vdd, nb at vss).
.param zero_state=0
vground vss 0 0
vsupply vdd vss dc {vdd} pwl(0 {zero_state*vdd} 10u {vdd})
vreference vref_source vss dc {vdd/2} pwl(0 {zero_state*vdd/2} 10u {vdd/2})
vsignal sig vss 0
vsettle settle_source vss 0

* CHOP CLOCK HELD
* chop_clk is held at vss, so the generator sits in phase 2. The column starts chop_clk
* only after the reference has settled, hundreds of milliseconds after power-up, so the
* bias always starts with the clock held.
vclock clock_source vss 0

* ZERO-CURRENT STATE
* Small capacitors with initial voltages set the state, because an .ic line would also
* hold pb and nb in the operating point.
cstate_pb xdut.pb vss 1f ic={zero_state*vdd}
cstate_nb xdut.nb vss 1f ic=0

.save @e.xmonitor.ecopy[i] v(xdut.pb) v(xdut.nb) v(xdut.p1) v(xdut.p2)

.control

* DESIGN CURRENT
* The operating point is the intended solution at this corner; a run whose R_B current,
* read from the fixture's monitor, is off 1 uA by more than half prints no figure.
op
let design_current = @e.xmonitor.ecopy[i]
let threshold = 0.9*design_current
set threshold_level = $&threshold
echo "design current $&design_current A"
if abs(design_current - 1e-6) gt 0.5e-6
  echo "operating point invalid, R_B current off by more than half"
  quit 1
end

* FROM A SUPPLY RAMP
* A run that ends below 90% prints no value. Each run stops at 120 us, past the row's
* 100 us, because the zero-current run at ss_cold takes minutes while the ripple loop's
* nodes charge from 0 V with nanoamperes.
alterparam nodeset_scale=0
reset
tran 0.05u 120u uic
let rb_current = @e.xmonitor.ecopy[i]
let ramp_time = 0
meas tran ramp_time when rb_current=$threshold_level rise=1
meas tran ramp_final find rb_current at=120u
meas tran ramp_p1 find v(xdut.p1) at=120u
meas tran ramp_p2 find v(xdut.p2) at=120u
if (ramp_time gt 0) and (ramp_final gt $threshold_level)
  let time_us = ramp_time*1e6
  echo "time_us = $&time_us"
end

* FROM THE ZERO-CURRENT STATE
alterparam zero_state=1
reset
tran 0.05u 120u uic
let rb_current = @e.xmonitor.ecopy[i]
let zero_time = 0
meas tran zero_time when rb_current=$threshold_level rise=1
meas tran zero_final find rb_current at=120u
if (zero_time gt 0) and (zero_final gt $threshold_level)
  let time_us = zero_time*1e6
  echo "time_us = $&time_us"
end

.endc

.end
