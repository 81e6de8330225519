* mudprobe_lfp supply rejection while chopping

.include bench/lfp_fixture.spice

* SEQUENCE
* Chopping starts from phase 1's operating point at time 0, and three windows follow, each
* with a single source moving. The supply tone is f_chop/168, 297.6 Hz at the band's upper
* edge, the cheapest in-band tone whose cycle holds whole chopping periods. vdd moves for one
* cycle of it, then vss for one cycle.
* The electrode's window comes first and doubles as the ripple loop's settling wait. Its tone
* is f_chop/84, twice the supply tone, so that one cycle of it takes half as long, and the
* channel's gain there equals the gain at 297.6 Hz, since the high corner lies above 7.5 kHz.
* Its 1.68 ms leave the loop, which settles in 0.26 to 0.74 ms, about a millisecond to spare.
.param tone={f_chop/168}
.param cycle={1/tone}
.param gain_tone={2*tone}
.param gain_cycle={cycle/2}
.param signal_start=0
.param vdd_start={gain_cycle}
.param vss_start={gain_cycle+cycle}
.param signal_amplitude=0.5m
.param supply_amplitude=10m

* SOURCES
* Every source is referred to ground, so a tone on vss moves the chip's ground alone. Each
* tone is a sine less the same sine one cycle later, which leaves exactly one cycle.
vground vss ground_stop dc 0 sin(0 {supply_amplitude} {tone} {vss_start})
vground_stop ground_stop 0 dc 0 sin(0 {-supply_amplitude} {tone} {vss_start+cycle})
vsupply vdd supply_stop dc {vdd} sin({vdd} {supply_amplitude} {tone} {vdd_start})
vsupply_stop supply_stop 0 dc 0 sin(0 {-supply_amplitude} {tone} {vdd_start+cycle})
vsignal sig signal_stop dc 0 sin(0 {signal_amplitude} {gain_tone} {signal_start})
vsignal_stop signal_stop 0 dc 0 sin(0 {-signal_amplitude} {gain_tone} {signal_start+gain_cycle})
vreference vref_source 0 {vdd/2}
vsettle settle_source 0 {vdd}
vclock clock_source 0 pulse({vdd} 0 {0.5/f_chop} {edge} {edge} {0.5/f_chop-edge} {1/f_chop})

.save @e.xmonitor.ecopy[i] v(in) v(vref) v(sample) v(sig) v(vdd) v(vss) v(xdut.xamp.integrator)

.control

* WINDOWS
* The same tones and starts as the parameters above, from the fixture's f_chop.
let tone = 50e3/168
let cycle = 1/tone
let gain_tone = 2*tone
let gain_cycle = cycle/2
let vdd_from = gain_cycle
let vss_from = gain_cycle + cycle
let stop_time = vss_from + cycle
set stop_time = $&stop_time

* OPERATING POINT CHECK
* The windows move past the run's end, so every figure fails, when the R_B current is off
* 1 uA by more than half or in is more than 1 mV from vref, as in the ripple bench.
op
let rb_current = @e.xmonitor.ecopy[i]
let in_error = v(in) - v(vref)
echo "operating point: R_B $&rb_current A, in - vref $&in_error V"
let offset = 0
if abs(rb_current - 1e-6) gt 0.5e-6
  echo "operating point invalid, R_B current off by more than half"
  let offset = 1
end
if abs(in_error) gt 1e-3
  echo "operating point invalid, in more than 1 mV from vref"
  let offset = 1
end

* CHOPPING TRANSIENT
* The transient opens a plot of its own, so the check's offset crosses over as a variable.
set operating_offset = $&offset
tran 0.1u $stop_time 0 0.2u
let offset = $operating_offset

* RIPPLE LOOP SETTLING
* The integrator is read against vss, which its leak holds it to. Its mean over the vss
* window is its final value, and the loop has settled once the integrator stays within 3 mV
* of it. The windows move past the run's end, so every figure fails, when the loop is still
* outside that band at the vdd window's start or leaves it during either supply window.
let integrator = v(xdut.xamp.integrator) - v(vss)
meas tran integrator_vdd avg integrator from=$&vdd_from to=$&vss_from
meas tran integrator_final avg integrator from=$&vss_from to=$stop_time
let integrator_error = abs(integrator - integrator_final)
meas tran error_gain max integrator_error from=0 to=$&vdd_from
meas tran error_supply max integrator_error from=$&vdd_from to=$stop_time
let loop_settle_us = 0
if error_gain gt 3e-3
  meas tran settle_time when integrator_error=3m fall=last to=$&vdd_from
  let loop_settle_us = 1e6*settle_time
end
let supply_error_mv = 1e3*error_supply
let window_start_us = 1e6*vdd_from
echo "integrator $&integrator_vdd V over the vdd window, $&integrator_final V over the vss window"
echo "loop settles at $&loop_settle_us us, supply windows from $&window_start_us us, integrator within $&supply_error_mv mV of its final value in them"
if error_supply gt 3e-3
  echo "loop not settled before the supply windows"
  let offset = 1
end

* FIT OF EACH WINDOW
* Each window is one whole cycle of its tone, fitted with a sine, a cosine, a constant and a
* linear drift. The sine and the drift are not orthogonal over one cycle, so their two
* amplitudes are solved together, and the cosine and the constant are orthogonal to both.
* A window holds one moving source, so the sum of the three sources is each window's input.
let source = v(sig) + v(vdd) + v(vss)
let window_from = vector(3)
let window_length = vector(3)
let window_tone = vector(3)
let window_from[0] = 0
let window_length[0] = gain_cycle
let window_tone[0] = gain_tone
let window_from[1] = vdd_from
let window_length[1] = cycle
let window_tone[1] = tone
let window_from[2] = vss_from
let window_length[2] = cycle
let window_tone[2] = tone
let input_amplitude = vector(3)
let output_amplitude = vector(3)
let k = 0
while k lt 3
  let from_s = window_from[k] + offset
  let length = window_length[k]
  let to_s = from_s + length
  let phase = 2*pi*window_tone[k]*time
  let sine = sin(phase)
  let cosine = cos(phase)
  let drift = time - from_s - length/2
  let sine_sine = sine*sine
  let sine_drift = sine*drift
  let drift_drift = drift*drift
  meas tran g_ss integ sine_sine from=$&from_s to=$&to_s
  meas tran g_sd integ sine_drift from=$&from_s to=$&to_s
  meas tran g_dd integ drift_drift from=$&from_s to=$&to_s
  let g_cc = length - g_ss
  let determinant = g_ss*g_dd - g_sd*g_sd
  let input_sine = source*sine
  let input_cosine = source*cosine
  let input_drift = source*drift
  let output_sine = v(sample)*sine
  let output_cosine = v(sample)*cosine
  let output_drift = v(sample)*drift
  meas tran in_s integ input_sine from=$&from_s to=$&to_s
  meas tran in_c integ input_cosine from=$&from_s to=$&to_s
  meas tran in_d integ input_drift from=$&from_s to=$&to_s
  meas tran out_s integ output_sine from=$&from_s to=$&to_s
  meas tran out_c integ output_cosine from=$&from_s to=$&to_s
  meas tran out_d integ output_drift from=$&from_s to=$&to_s
  let in_a = (in_s*g_dd - in_d*g_sd)/determinant
  let in_b = in_c/g_cc
  let out_a = (out_s*g_dd - out_d*g_sd)/determinant
  let out_b = out_c/g_cc
  let input_amplitude[k] = sqrt(in_a^2 + in_b^2)
  let output_amplitude[k] = sqrt(out_a^2 + out_b^2)
  let k = k + 1
end

* REJECTION
* The channel's gain from the electrode's window refers each supply's output to the input.
let gain = output_amplitude[0]/input_amplitude[0]
let gain_db = 20*log10(gain)
let psrr_vdd_db = 20*log10(gain*input_amplitude[1]/output_amplitude[1])
let psrr_vss_db = 20*log10(gain*input_amplitude[2]/output_amplitude[2])
echo "input amplitudes $&input_amplitude V, output amplitudes $&output_amplitude V"
echo "gain_db = $&gain_db"
echo "psrr_vdd_db = $&psrr_vdd_db"
echo "psrr_vss_db = $&psrr_vss_db"

.endc

.end
