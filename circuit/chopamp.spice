* mudprobe chopped two-stage Miller op-amp

.subckt mudprobe_chopamp vdd vss inp inn out top_reference pb p1 p1_n p2 p2_n

* TAIL
* four pb copies give 4 uA, 2 uA a pair device; the other 14 uA go to the second stage,
* whose gain against the 500 kohm divider grows with its current.
* W=16 L=2 units run deeper in weak inversion than W=8, so their saturation voltage is lower.
xtail1 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail2 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail3 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail4 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* INPUT PAIR
* 16 lvt units of W=48 L=7 a device, 5376 um2, as in the AP op-amp, in a well tied to tail.
* The pair is not switched, because a chopper at its gates would act as a noisy resistor on in.
* drain_a carries the inp half's current and drain_b the inn half's.
xpaira1 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira2 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira3 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira4 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira5 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira6 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira7 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira8 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira9 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira10 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira11 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira12 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira13 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira14 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira15 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpaira16 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58

xpairb1 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb2 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb3 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb4 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb5 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb6 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb7 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb8 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb9 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb10 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb11 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb12 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb13 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb14 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb15 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairb16 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=7 ad=13.92 as=13.92 pd=96.58 ps=96.58

* CHOPPER CH2 AT THE PAIR'S DRAINS
* In phase 1 drain_a feeds leg_x and drain_b feeds leg_y, and in phase 2 they cross.
* The gates are p2_n and p1_n, so both pairs of switches stay on through the dead time and the pair's
* drains never float. Driven by p1 and p2, the drains charged up in the dead time and kicked first
* by 0.65 mV at every edge at ss_cold.
* lvt NMOS of W=2 L=0.15, because the legs sit near 0.72 V, where a standard-Vt switch reaches megohms
* at ss_cold, and each switch carries half the pair's current. At W=0.42 the body effect left a switch
* near its threshold at fs, 0 C and 1.62 V. It dropped 0.1 V there, and 10 mV less supply cut the pair's
* drains off the mirror. At W=2 the drop is 6 mV. Each switch moves about 2 fC of channel charge at one
* edge and takes it back at the next, so only the mismatch of those charges stays as offset.
xch2a1 drain_a p2_n leg_x vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch2b1 drain_b p2_n leg_y vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch2a2 drain_a p1_n leg_y vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch2b2 drain_b p1_n leg_x vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIRROR LOAD
* Each leg is two W=16 L=20 units in series, an L of 40 that the kit's 20 um bins do not offer,
* and each side has two legs of 1 uA. Both sides share gate, and CH3 picks which side is the diode.
xlegx1a leg_x gate legx1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlegx1b legx1 gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlegx2a leg_x gate legx2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlegx2b legx2 gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlegy1a leg_y gate legy1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlegy1b legy1 gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlegy2a leg_y gate legy2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlegy2b legy2 gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CHOPPER CH3 IN THE MIRROR
* In phase 1 leg_x drives first and leg_y is the diode, and in phase 2 the roles swap.
* After CH2 and CH3 drain_a always reaches first and drain_b always reaches gate, so the signal
* path is the AP op-amp's in both phases, while the mirror's offset and flicker change sign at f_chop.
* These switches take p1 and p2, which never overlap, because an overlap would tie first to gate.
* The diode's switch adds a few kohm to the diode's 1/gm of about 20 kohm.
xch3x1 leg_x p1 first vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xch3y1 leg_y p1 gate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xch3x2 leg_x p2 gate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xch3y2 leg_y p2 first vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SECOND STAGE
* fourteen legs of the mirror's unit at 1 uA each, so first rests at the gate's voltage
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
* The mirror's offset current, a square wave at f_chop after CH3, charges it into a triangle at out.
xmiller first out sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* RIPPLE LOOP DEMODULATOR
* Two sampling capacitors of about 1 pF read out at the end of each phase. sample_a holds out against
* common in phase 1 and in phase 2 hands its charge to hold_a with its top plate at top_reference.
* sample_b does the same one phase later. In steady state hold_a - hold_b is out at the end of phase 2
* less out at the end of phase 1, the triangle's height, and a slow signal reaches both holds alike.
* No switch state joins out to a hold, so a static phase sees no ripple loop around the channel.
* The top-plate switches pass 0.7 to 1 V, where an lvt NMOS alone is weak at ss_cold, so they are
* transmission gates. The whole ripple loop draws about 0.2 uA.
xsampleaoutn out p1 sample_a_top vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampleaoutp out p1_n sample_a_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampleacommon sample_a_bottom p1 common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampleareferencen top_reference p2 sample_a_top vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampleareferencep top_reference p2_n sample_a_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampleahold sample_a_bottom p2 hold_a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsamplea sample_a_top sample_a_bottom sky130_fd_pr__cap_mim_m3_1 w=22 l=22

xsampleboutn out p2 sample_b_top vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampleboutp out p2_n sample_b_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsamplebcommon sample_b_bottom p2 common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsamplebreferencen top_reference p1 sample_b_top vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsamplebreferencep top_reference p1_n sample_b_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsamplebhold sample_b_bottom p1 hold_b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampleb sample_b_top sample_b_bottom sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* LOOP REFERENCES
* top_reference is the channel's vref, where out rests within the pair's offset times the gain, a few
* tens of millivolts. Each hold then rests as near common, and its leak carries almost nothing. In
* steady state a sample hands top_reference the charge that it took one phase before, so vref sees only
* the ripple's share. From a PMOS diode under vdd, top_reference sat 0.27 V above out at ff_hot, and the
* charge that the leaks drew from out at every edge was 1.8 mVpp of ripple at ss_cold.
* About 8 nA from three long pb copies in series runs through the leak bias into the NMOS diode at
* common, which takes the samples' charge at every edge and 2 pF holds.
* The pb copies are L=15, because the kit's ss model of pfet_01v8 at W=0.42 L=20 has a negative Pclm.
xreferencesource1 reference1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreferencesource2 reference2 pb reference1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreferencesource3 leak_gate pb reference2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias1 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias2 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias3 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias4 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias5 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias6 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias7 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias8 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias9 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias10 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias11 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias12 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias13 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias14 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias15 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias16 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias17 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias18 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias19 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakbias20 leak_gate leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcommon common common vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcommoncap common vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* HOLD LEAKS
* The twenty leak bias units share the reference current in weak inversion, so a unit at leak_gate
* with no drain voltage conducts a twentieth of it over Ut, about 16 nS. Twelve in series give each
* hold about 1.3 nS to common, which sets its DC state in a static phase and is under 3% of
* Csample f_chop, 50 nS. Keep the leak that small, because it pulls each hold off its steady value by
* its share of out - top_reference, and the sample then draws that share of charge from out at every edge.
* With six units in series that kick alone gave 3.4 mVpp of ripple at ss_cold.
xleaka1 hold_a leak_gate leaka1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleaka2 leaka1 leak_gate leaka2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleaka3 leaka2 leak_gate leaka3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleaka4 leaka3 leak_gate leaka4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleaka5 leaka4 leak_gate leaka5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleaka6 leaka5 leak_gate leaka6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleaka7 leaka6 leak_gate leaka7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleaka8 leaka7 leak_gate leaka8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleaka9 leaka8 leak_gate leaka9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleaka10 leaka9 leak_gate leaka10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleaka11 leaka10 leak_gate leaka11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleaka12 leaka11 leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakb1 hold_b leak_gate leakb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakb2 leakb1 leak_gate leakb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakb3 leakb2 leak_gate leakb3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakb4 leakb3 leak_gate leakb4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakb5 leakb4 leak_gate leakb5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakb6 leakb5 leak_gate leakb6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakb7 leakb6 leak_gate leakb7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakb8 leakb7 leak_gate leakb8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakb9 leakb8 leak_gate leakb9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakb10 leakb9 leak_gate leakb10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakb11 leakb10 leak_gate leakb11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakb12 leakb11 leak_gate common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INTEGRATOR
* An lvt PMOS pair of W=40 L=20 on the holds, whose gates of about 2 pF are the hold capacitors.
* Its offset stays at out as ripple one for one, so it is large, 0.4 mV a sigma.
* Eight long pb copies in series give it about 3 nA, so that its gm over the 10 pF of integratorcap
* puts the ripple loop's crossover at a few kHz, far below f_chop.
* The NMOS load has twenty diode units at integrator_mirror, nineteen output units and one diode unit
* at integrator itself. That unit is the leak. It gives a DC gain of about twenty, a DC state in a
* static phase at integrator_mirror, and a pole far below the loop's crossover. With the pair's own
* output conductance as the only leak, the gain of several hundred left a mismatch sample's integrator
* at 0.09 V before chopping, and at 3 nA it slewed back for the whole run.
* The units are W=0.5, because the kit's ss model of nfet_01v8 at W=0.42 L=20 has a negative Pclm.
xintegratortail1 integrator_source1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xintegratortail2 integrator_source2 pb integrator_source1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xintegratortail3 integrator_source3 pb integrator_source2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xintegratortail4 integrator_source4 pb integrator_source3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xintegratortail5 integrator_source5 pb integrator_source4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xintegratortail6 integrator_source6 pb integrator_source5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xintegratortail7 integrator_source7 pb integrator_source6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xintegratortail8 integrator_tail pb integrator_source7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xintegratora integrator_mirror hold_a integrator_tail integrator_tail sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xintegratorb integrator hold_b integrator_tail integrator_tail sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xintegratordiode1 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode2 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode3 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode4 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode5 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode6 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode7 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode8 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode9 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode10 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode11 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode12 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode13 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode14 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode15 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode16 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode17 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode18 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode19 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratordiode20 integrator_mirror integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload1 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload2 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload3 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload4 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload5 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload6 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload7 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload8 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload9 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload10 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload11 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload12 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload13 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload14 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload15 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload16 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload17 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload18 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorload19 integrator integrator_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorleak integrator integrator vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xintegratorcap integrator vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* CORRECTING TRANSCONDUCTOR
* An lvt PMOS pair compares integrator with integrator_mirror and injects its drain currents into
* leg_x and leg_y, between CH2 and CH3. The mirror's offset current belongs to the legs, so a DC
* difference there cancels it in both phases, and the common half changes neither side's balance.
* Its tail of about 180 nA spans twelve sigma of the mirror's offset current, 15 nA a sigma.
* The pair is L=20 so that its drain conductance stays off first. At L=4 it cut the static gain
* at 100 Hz by 0.8 dB at ff_hot.
xcorrecttail correct_tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcorrectx leg_x integrator correct_tail correct_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcorrecty leg_y integrator_mirror correct_tail correct_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends mudprobe_chopamp
