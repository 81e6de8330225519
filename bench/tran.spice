* mudprobe power-up and gain

.include bench/fixture.spice

* SEQUENCE
* The column reference is a filtered half-supply with a 36 ms time constant. settle_n
* stays low until vref is within 1 mV of its final value and for 4 ms more.
.param reference_tau=36m
.param release=250m
.param signal_start=255m
.param window_start=260m
.param window_stop=270m
.param nodeset_scale=0

vground vss 0 0
vsupply vdd vss dc {vdd} pwl(0 0 10u {vdd})
vreference vref_source vss dc {vdd/2} exp(0 {vdd/2} 0 {reference_tau} 1e3 {reference_tau})
vsettle settle_source vss dc {vdd} pwl(0 0 {release} 0 {release+1u} {vdd})
vsignal sig vss dc 0 sin(0 25u 1k {signal_start})

* TAIL REPLICA
* One tail unit outside the channel, at the tail's gate and drain voltages, gives the tail's
* saturation voltage, because an extracted op-amp's own devices are renumbered. Its supply
* is a copy of vdd, so its current stays out of the power figure.
etail_copy tail_copy vss xdut.xopamp.tail vss 1
esupply_copy supply_copy vss vdd vss 1
xtail_replica tail_copy xdut.pb supply_copy supply_copy sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

.save v(sample) v(sig) v(vdd) v(in) v(vref) i(vsupply) v(xdut.xopamp.tail)
.save @m.xtail_replica.msky130_fd_pr__pfet_01v8[vdsat]

.control

* POWER-UP FROM 0 V
tran 20u 270m uic

* ELECTRODE CHARGE
* in starts at vdc, so the clamp and settle switch really carry the electrode's charge.
meas tran in_start find v(in) at=5u

* WHOLE-CYCLE FIT
* Ten cycles are projected on sine and cosine, after the output's linear drift over the
* window is removed, because the clamp is still settling its last microvolts.
let start = 255m
let first = 260m
let last = 270m
let middle = 265m
let phase = 2*pi*1k*(time - start)
let in_sine = v(sig)*sin(phase)
let in_cosine = v(sig)*cos(phase)
let out_sine = v(sample)*sin(phase)
let out_cosine = v(sample)*cos(phase)
let trend_sine = (time - middle)*sin(phase)
let trend_cosine = (time - middle)*cos(phase)
meas tran in_s integ in_sine from=260m to=270m
meas tran in_c integ in_cosine from=260m to=270m
meas tran out_s integ out_sine from=260m to=270m
meas tran out_c integ out_cosine from=260m to=270m
meas tran trend_s integ trend_sine from=260m to=270m
meas tran trend_c integ trend_cosine from=260m to=270m
meas tran out_first avg v(sample) from=260m to=261m
meas tran out_last avg v(sample) from=269m to=270m
let slope = (out_last - out_first)/9m
let signal_out = sqrt((out_s - slope*trend_s)^2 + (out_c - slope*trend_c)^2)
let signal_in = sqrt(in_s^2 + in_c^2)
let gain_db = 20*log10(signal_out/signal_in)
echo "gain_db = $&gain_db"

* POWER
let supply_power = -v(vdd)*i(vsupply)
meas tran mean_power avg supply_power from=260m to=270m
let power_uw = 1e6*mean_power
echo "power_uw = $&power_uw"

* TAIL HEADROOM
* Supply less the tail's source-drain voltage and its saturation voltage, from the replica
let tail_margin = v(vdd) - v(xdut.xopamp.tail) - abs(@m.xtail_replica.msky130_fd_pr__pfet_01v8[vdsat])
meas tran headroom_v avg tail_margin from=260m to=270m

* STATE AT THE WINDOW
let input_offset = v(in) - v(vref)
meas tran input_error avg input_offset from=260m to=270m
let input_error_mv = 1e3*abs(input_error)
echo "input_error_mv = $&input_error_mv"
meas tran output_mean avg v(sample) from=260m to=270m
echo "output mean $&output_mean V, drift $&slope V/s"

.endc

.end
