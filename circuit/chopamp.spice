* mudprobe chopped two-stage Miller op-amp

.subckt mudprobe_chopamp vdd vss inp inn out pb p1 p1_n p2 p2_n

* TAIL
* four pb copies give 4 uA, 2 uA a pair device; the other 14 uA go to the second stage,
* whose gain against the 500 kohm divider grows with its current.
* A 6 uA tail left 0.131 V of headroom at ss, 0 C, 1.62 V with low resistors, where the bias runs 35% high.
* W=16 L=2 units run deeper in weak inversion than W=8, so their saturation voltage is lower.
xtail1 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail2 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail3 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail4 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* INPUT PAIR
* 16 lvt units of W=48 L=7 a device, 5376 um2.
* W/L of 110 holds the tail 0.15 V below vdd less its saturation voltage at sf, 0 C, 1.62 V with low
* resistors, where this kit's lvt PMOS is slowest; W=24 left 0.119 V there. L=7 keeps the first stage's gain.
* The pair's well is tied to tail, so no body effect adds to Vsg.
xpaira1 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira2 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira3 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira4 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira5 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira6 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira7 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira8 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira9 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira10 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira11 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira12 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira13 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira14 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira15 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira16 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58

xpairb1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb2 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb3 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb4 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb5 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb6 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb7 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb8 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb9 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb10 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb11 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb12 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb13 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb14 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb15 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb16 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58

* MIRROR LOAD
* Each leg is two W=16 L=20 units in series, an L of 40 that the kit's 20 um bins do not offer.
* Input-referred flicker of a strong-inversion load falls with its L alone, and this kit's NMOS flicker dominates the op-amp's noise.
* W=16 keeps the diode node low enough for the pair's drains at fs, 70 C, 1.62 V, where the pair's Vsg
* falls to 0.22 V; with W=8 the pair kept 0.25 V of Vsd there and the open-loop gain fell to 77 dB.
* Two legs a side at 1 uA each.
xdiode1a mirror mirror diode1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode1b diode1 mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode2a mirror mirror diode2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode2b diode2 mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload1a first mirror load1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload1b load1 mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload2a first mirror load2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload2b load2 mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* SECOND STAGE
* fourteen mirror legs at the same 1 uA a leg, so first rests at the diode's voltage and the systematic offset vanishes
xdriver1a out first driver1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver1b driver1 first vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver2a out first driver2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver2b driver2 first vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver3a out first driver3 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver3b driver3 first vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver4a out first driver4 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver4b driver4 first vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver5a out first driver5 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver5b driver5 first vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver6a out first driver6 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver6b driver6 first vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver7a out first driver7 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver7b driver7 first vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver8a out first driver8 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver8b driver8 first vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver9a out first driver9 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver9b driver9 first vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver10a out first driver10 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver10b driver10 first vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver11a out first driver11 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver11b driver11 first vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver12a out first driver12 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver12b driver12 first vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver13a out first driver13 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver13b driver13 first vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver14a out first driver14 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver14b driver14 first vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* SECOND-STAGE LOAD
* fourteen pb copies give 14 uA
xsource1 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource2 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource3 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource4 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource5 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource6 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource7 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource8 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource9 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource10 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource11 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource12 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource13 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource14 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* MILLER CAPACITOR
* 38 x 38 um of MIM, about 2.9 pF at tt, sets GBW = gm1 / (2 pi Cc) near 1.6 MHz.
* No nulling resistor: the right-half-plane zero gm2 / Cc lies near 9 MHz, far above the channel's crossover near 16 kHz.
* The m3 plate (c1) sits on out, whose low impedance makes its substrate capacitance harmless.
xmiller first out sky130_fd_pr__cap_mim_m3_1 w=38 l=38

.ends mudprobe_chopamp
