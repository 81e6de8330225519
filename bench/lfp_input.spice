* mudprobe_lfp steady input error with the clock held in each phase

.include bench/lfp_fixture.spice

* The chopped nodes reach in only through the pair's gate capacitance, so chopping adds no
* DC current at in in periodic steady state, and the steady in - vref while chopping is the
* static current at in times R_p. Both held phases stand for the two chopper states.

* SUPPLY, REFERENCE, SETTLE LEVEL AND CLOCK
* settle_n is high, so the settle switch is off as after release. The clock is held at vdd
* for phase 1 and at vss for phase 2.
.param clock_level=1
vground vss 0 0
vsupply vdd vss {vdd}
vreference vref_source vss {vdd/2}
vsignal sig vss 0
vsettle settle_source vss {vdd}
vclock clock_source vss {clock_level*vdd}

* PIN HOLD
* Each phase sweeps the hold's conductance over two points. At 0 in is free, and the static
* current that the rest of the channel puts into in flows through the clamp. At 1 mS in sits on
* vref, R_p carries nothing, and vhold carries that current.
* The hold is 1 mS rather than 1 S, because at 1 S in - vref falls below the last bit of a node
* near 0.9 V, and the held current read exactly zero.
* The free point comes first, because a solution from scratch with in held failed to converge and
* left the ripple loop's reference at 38 mV, while the held point converges from the free one.
vcontrol hold_control vss 0
bhold in held i=1e-3*v(hold_control)*v(in, held)
vhold held vref 0

.save v(vdd) v(in) v(vref) v(xdut.xamp.integrator) i(vhold) @e.xmonitor.ecopy[i]

.control

* PHASE 1
* The measures read the middle of the sweep from vectors held flat over both points, and fail
* there, voiding the figures, when the R_B current is off by more than half, the ripple loop's
* integrator sits within 0.2 V of a rail, or the hold leaves in 1 uV or more from vref.
dc vcontrol 0 1 1
let rb_current = @e.xmonitor.ecopy[i]
let integrator_v = v(xdut.xamp.integrator)
let offset = v(in) - v(vref)
let bias_good = (vecmax(abs(rb_current - 1e-6)) lt 0.5e-6)
let integrator_good = (vecmin(integrator_v) gt 0.2) and (vecmax(integrator_v - v(vdd)) lt -0.2)
let held_good = abs(offset[1]) lt 1e-6
let phase_one_valid = bias_good and integrator_good and held_good
let check_point = 0.5 + 1e30*(1 - phase_one_valid)
set check = $&check_point
let free_offset = offset[0]
let held_offset = offset[1]
echo "phase 1 operating point: R_B $&rb_current A, integrator $&integrator_v V, in - vref $&held_offset V held and $&free_offset V free"
let error_flat_mv = 0*offset + 1e3*offset[0]
let current_flat_pa = 0*offset + 1e12*i(vhold)[1]
meas dc input_error_phase1_mv find error_flat_mv at=$check
meas dc clamp_current_phase1_pa find current_flat_pa at=$check
let error_one_mv = abs(1e3*offset[0])
set error_one = $&error_one_mv
set phase_one = $&phase_one_valid

* PHASE 2
* The figure takes the larger magnitude of the two phases, and its measure fails where
* either phase's point is not the intended one.
alterparam clock_level=0
reset
dc vcontrol 0 1 1
let rb_current = @e.xmonitor.ecopy[i]
let integrator_v = v(xdut.xamp.integrator)
let offset = v(in) - v(vref)
let bias_good = (vecmax(abs(rb_current - 1e-6)) lt 0.5e-6)
let integrator_good = (vecmin(integrator_v) gt 0.2) and (vecmax(integrator_v - v(vdd)) lt -0.2)
let held_good = abs(offset[1]) lt 1e-6
let phase_two_valid = bias_good and integrator_good and held_good
let check_point = 0.5 + 1e30*(1 - phase_two_valid)
set check = $&check_point
let free_offset = offset[0]
let held_offset = offset[1]
echo "phase 2 operating point: R_B $&rb_current A, integrator $&integrator_v V, in - vref $&held_offset V held and $&free_offset V free"
let error_flat_mv = 0*offset + 1e3*offset[0]
let current_flat_pa = 0*offset + 1e12*i(vhold)[1]
meas dc input_error_phase2_mv find error_flat_mv at=$check
meas dc clamp_current_phase2_pa find current_flat_pa at=$check

* STEADY INPUT ERROR
let error_two_mv = abs(1e3*offset[0])
let larger_mv = 0.5*($error_one + error_two_mv + abs($error_one - error_two_mv))
let steady_flat_mv = 0*offset + larger_mv
let both_valid = $phase_one and phase_two_valid
let check_point = 0.5 + 1e30*(1 - both_valid)
set check = $&check_point
meas dc input_error_steady_mv find steady_flat_mv at=$check

.endc

.end
