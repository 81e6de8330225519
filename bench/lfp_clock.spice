* mudprobe_lfp chopper phase generator alone

.include circuit/chopclk.spice

* GENERATOR
xclock vdd vss chop_clk p1 p1_n p2 p2_n mudprobe_chopclk

* SWITCH GATE LOADS
* Each phase line drives about 100 fF of the choppers' switch gates.
cload1 p1 vss 100f
cload1n p1_n vss 100f
cload2 p2 vss 100f
cload2n p2_n vss 100f

* SUPPLY AND CLOCK
* The column's clock reaches chop_clk through 1 kohm with 2 ns edges at f_chop. With
* static=1 the source sits at vdd, so the operating point shows the generator in phase 1.
.param f_chop=50k
.param edge=2n
.param static=0
vground vss 0 0
vsupply vdd vss {vdd}
vclock clock_source vss pulse({static*vdd} {vdd} 1u {edge} {edge} {0.5/f_chop - edge} {1/f_chop})
rclock clock_source chop_clk 1k

.save v(vdd) v(chop_clk) v(p1) v(p1_n) v(p2) v(p2_n) i(vsupply)

.control

* STATIC PHASE 2
* Each output's distance from its rail, summed, with chop_clk held at vss.
op
let phase2_error = abs(v(p1)) + abs(v(vdd) - v(p1_n)) + abs(v(vdd) - v(p2)) + abs(v(p2_n))
set phase2_level = $&phase2_error
let phase2_current = -i(vsupply)
echo "phase 2 static supply current $&phase2_current A"

* STATIC PHASE 1
alterparam static=1
reset
op
let phase1_error = abs(v(vdd) - v(p1)) + abs(v(p1_n)) + abs(v(p2)) + abs(v(vdd) - v(p2_n))
let phase1_current = -i(vsupply)
echo "phase 1 static supply current $&phase1_current A"
let static_error_mv = 1e3*max(phase1_error, $phase2_level)
echo "static_error_mv = $&static_error_mv"

* CHOPPING
* Two periods from a phase 2 operating point. Every figure comes from the second period,
* with chop_clk rising at 21 us and falling at 31 us.
alterparam static=0
reset
tran 0.1n 42u 0 1n
let supply = v(vdd)[0]
let low = 0.1*supply
let high = 0.9*supply
set low_level = $&low
set high_level = $&high

* DEAD TIME AT THE RISING EDGE
meas tran p2_off when v(p2)=$low_level fall=1 td=20u
meas tran p1_on when v(p1)=$low_level rise=1 td=20u
meas tran p2n_off when v(p2_n)=$high_level rise=1 td=20u
meas tran p1n_on when v(p1_n)=$high_level fall=1 td=20u
let rising_dead = min(p1_on - p2_off, p1n_on - p2n_off)

* DEAD TIME AT THE FALLING EDGE
meas tran p1_off when v(p1)=$low_level fall=1 td=30u
meas tran p2_on when v(p2)=$low_level rise=1 td=30u
meas tran p1n_off when v(p1_n)=$high_level rise=1 td=30u
meas tran p2n_on when v(p2_n)=$high_level fall=1 td=30u
let falling_dead = min(p2_on - p1_off, p2n_on - p1n_off)
echo "rising edge dead time $&rising_dead s, falling edge $&falling_dead s"
let dead_time_ns = 1e9*min(rising_dead, falling_dead)
echo "dead_time_ns = $&dead_time_ns"

* EDGE TIMES
meas tran p1_rise trig v(p1) val=$low_level rise=1 td=20u targ v(p1) val=$high_level rise=1 td=20u
meas tran p1_fall trig v(p1) val=$high_level fall=1 td=30u targ v(p1) val=$low_level fall=1 td=30u
meas tran p1n_fall trig v(p1_n) val=$high_level fall=1 td=20u targ v(p1_n) val=$low_level fall=1 td=20u
meas tran p1n_rise trig v(p1_n) val=$low_level rise=1 td=30u targ v(p1_n) val=$high_level rise=1 td=30u
meas tran p2_fall trig v(p2) val=$high_level fall=1 td=20u targ v(p2) val=$low_level fall=1 td=20u
meas tran p2_rise trig v(p2) val=$low_level rise=1 td=30u targ v(p2) val=$high_level rise=1 td=30u
meas tran p2n_rise trig v(p2_n) val=$low_level rise=1 td=20u targ v(p2_n) val=$high_level rise=1 td=20u
meas tran p2n_fall trig v(p2_n) val=$high_level fall=1 td=30u targ v(p2_n) val=$low_level fall=1 td=30u
let phase1_edge = max(max(p1_rise, p1_fall), max(p1n_rise, p1n_fall))
let phase2_edge = max(max(p2_rise, p2_fall), max(p2n_rise, p2n_fall))
let edge_ns = 1e9*max(phase1_edge, phase2_edge)
echo "edge_ns = $&edge_ns"

* POWER
* One whole period, both edges included.
meas tran supply_current avg i(vsupply) from=20u to=40u
let clock_power_uw = -1e6*supply_current*supply
echo "clock_power_uw = $&clock_power_uw"

.endc

.end
