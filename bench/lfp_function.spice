* mudprobe_lfp power-up and gain at 250 Hz while chopping

.include bench/lfp_fixture.spice

* SEQUENCE
* The column reference rises with a 36 ms time constant and moves by less than 2 uV/ms
* after 340 ms, so settle_n stays low and the clock still until 350 ms. Chopping starts at
* release with the tone, the window 1 ms later, once the ripple loop has settled, and the fit
* takes one whole cycle of the tone, because a millisecond of chopping costs about 25 s of
* simulation. The tone is f_chop/200, 250 Hz, high in the band so that its cycle is short,
* and its cycle holds 200 whole chopping periods.
.param reference_tau=36m
.param release=350m
.param signal_start=350m
.param tone={f_chop/200}
.param nodeset_scale=0

vground vss 0 0
vsupply vdd vss dc {vdd} pwl(0 0 10u {vdd})
vreference vref_source vss dc {vdd/2} exp(0 {vdd/2} 0 {reference_tau} 1e3 {reference_tau})
vsettle settle_source vss dc {vdd} pwl(0 0 {release} 0 {release+1u} {vdd})
vclock clock_source vss dc 0 pulse(0 {vdd} {release} {edge} {edge} {0.5/f_chop-edge} {1/f_chop})
vsignal sig vss dc 0 sin(0 0.5m {tone} {signal_start})

.save v(sample) v(sig) v(vdd) v(in) v(vref) i(vsupply) v(xdut.xamp.integrator)

.control

* POWER-UP FROM 0 V
* A 100 us step limit lets the 350 ms before release pass in a few thousand steps; the
* clock's edges set the steps while chopping.
tran 20u 355m 0 100u uic

* ELECTRODE CHARGE
* in starts at vdc, so the clamp and settle switch really carry the electrode's charge.
meas tran in_start find v(in) at=5u

* WINDOW
* One cycle of the tone from 351 ms to 355 ms, fitted with a sine, a cosine, a constant and a
* linear drift, since the clamp is still settling its last microvolts. The tone is the
* fixture's f_chop over 200.
let start = 350m
let middle = 353m
let phase = 2*pi*250*(time - start)
let sine = sin(phase)
let cosine = cos(phase)
let drift = time - middle

* GRAM TERMS
let sine_sine = sine*sine
let sine_drift = sine*drift
let drift_drift = drift*drift
meas tran g_ss integ sine_sine from=351m to=355m
meas tran g_sd integ sine_drift from=351m to=355m
meas tran g_dd integ drift_drift from=351m to=355m
let g_cc = 4m - g_ss

* PROJECTIONS
let in_sine = v(sig)*sine
let in_cosine = v(sig)*cosine
let out_sine = v(sample)*sine
let out_cosine = v(sample)*cosine
let out_drift = v(sample)*drift
meas tran in_s integ in_sine from=351m to=355m
meas tran in_c integ in_cosine from=351m to=355m
meas tran out_s integ out_sine from=351m to=355m
meas tran out_c integ out_cosine from=351m to=355m
meas tran out_d integ out_drift from=351m to=355m

* LEAST SQUARES
* The sine and the drift are not orthogonal over one cycle, so their two amplitudes are
* solved together; the cosine and the constant are orthogonal to both.
let determinant = g_ss*g_dd - g_sd*g_sd
let out_a = (out_s*g_dd - out_d*g_sd)/determinant
let out_b = out_c/g_cc
let in_a = in_s/g_ss
let in_b = in_c/g_cc
let gain_db = 20*log10(sqrt(out_a^2 + out_b^2)/sqrt(in_a^2 + in_b^2))
echo "gain_db = $&gain_db"

* POWER
let supply_power = -v(vdd)*i(vsupply)
meas tran mean_power avg supply_power from=351m to=355m
let power_uw = 1e6*mean_power
echo "power_uw = $&power_uw"

* STATE AT THE WINDOW
let input_offset = v(in) - v(vref)
meas tran input_error avg input_offset from=351m to=355m
let input_error_mv = 1e3*abs(input_error)
echo "input_error_mv = $&input_error_mv"
meas tran output_mean avg v(sample) from=351m to=355m
meas tran integrator_release find v(xdut.xamp.integrator) at=350m
meas tran integrator_window avg v(xdut.xamp.integrator) from=351m to=355m
echo "output mean $&output_mean V; ripple loop integrator $&integrator_release V at release, $&integrator_window V over the window"

* RIPPLE LOOP SETTLING
* Last time after release that the integrator lies 5 mV or more from its mean over the window.
let integrator_deviation = abs(v(xdut.xamp.integrator) - integrator_window)
let loop_settle = 0
meas tran loop_settle when integrator_deviation=5m cross=last from=350m
if loop_settle gt 0
  let loop_settle_us = 1e6*(loop_settle - 350m)
  echo "ripple loop settles $&loop_settle_us us after chopping starts"
else
  echo "ripple loop integrator stays within 5 mV of its window mean from release on"
end

.endc

.end
