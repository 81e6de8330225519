* mudprobe two-stage Miller op-amp

.subckt mudprobe_opamp vdd vss inp inn out pb

* TAIL
* six pb copies give 6 uA, 3 uA a pair device; the other 12 uA go to the second stage,
* whose gain against the 500 kohm divider grows with its current
xtail1 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail5 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail6 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT PAIR
* 16 lvt units of W=24 L=7 a device: 2688 um2 keeps the pair's offset sigma near 0.3 mV.
* W/L of 55 holds Vsg near 0.55 V at ss_cold for the tail headroom, and L=7 keeps the first stage's gain.
* Each device has its own well, tied to tail, so no body effect adds to Vsg.
xpaira1 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpaira2 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpaira3 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpaira4 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpaira5 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpaira6 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpaira7 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpaira8 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpaira9 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpaira10 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpaira11 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpaira12 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpaira13 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpaira14 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpaira15 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpaira16 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58

xpairb1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpairb2 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpairb3 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpairb4 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpairb5 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpairb6 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpairb7 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpairb8 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpairb9 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpairb10 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpairb11 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpairb12 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpairb13 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpairb14 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpairb15 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpairb16 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=7 ad=6.96 as=6.96 pd=48.58 ps=48.58

* MIRROR LOAD
* Each leg is two W=8 L=20 units in series, an L of 40 that the kit's 20 um bins do not offer.
* Input-referred flicker of a strong-inversion load falls with its L alone, and this kit's NMOS flicker dominates the op-amp's noise.
* Three legs a side at 1 uA each.
xdiode1a mirror mirror diode1 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode1b diode1 mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode2a mirror mirror diode2 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode2b diode2 mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode3a mirror mirror diode3 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode3b diode3 mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload1a first mirror load1 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload1b load1 mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2a first mirror load2 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2b load2 mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3a first mirror load3 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3b load3 mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SECOND STAGE
* twelve mirror legs at the same 1 uA a leg, so first rests at the diode's voltage and the systematic offset vanishes
xdriver1a out first driver1 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver1b driver1 first vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver2a out first driver2 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver2b driver2 first vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver3a out first driver3 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver3b driver3 first vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver4a out first driver4 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver4b driver4 first vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver5a out first driver5 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver5b driver5 first vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver6a out first driver6 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver6b driver6 first vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver7a out first driver7 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver7b driver7 first vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver8a out first driver8 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver8b driver8 first vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver9a out first driver9 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver9b driver9 first vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver10a out first driver10 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver10b driver10 first vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver11a out first driver11 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver11b driver11 first vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver12a out first driver12 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriver12b driver12 first vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SECOND-STAGE LOAD
* twelve pb copies give 12 uA
xsource1 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource2 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource3 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource4 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource5 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource6 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource7 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource8 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource9 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource10 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource11 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource12 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MILLER CAPACITOR
* 38 x 38 um of MIM, about 2.9 pF at tt, sets GBW = gm1 / (2 pi Cc) near 2.4 MHz.
* No nulling resistor: the right-half-plane zero gm2 / Cc lies near 9 MHz, far above the channel's crossover near 25 kHz.
* The m3 plate (c1) sits on out, whose low impedance makes its substrate capacitance harmless.
xmiller first out sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* WIRE LOADS
* estimates until the core is drawn
cwire_tail tail vss 20f
cwire_mirror mirror vss 10f
cwire_first first vss 20f
cwire_out out vss 30f

.ends mudprobe_opamp
