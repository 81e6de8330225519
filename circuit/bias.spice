* mudprobe constant-gm bias

.subckt mudprobe_bias vdd vss pb nb

* PMOS MIRROR
* W=16 L=2 is the unit that every pb current source copies at 1 uA
xmirror_pb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmirror_nb nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NMOS DIODE
* four W=2 L=2 units, so each nb copy carries 250 nA
xdiode1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode4 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DEGENERATED DEVICE
* K = 4 against the diode, so R_B alone sets the current
xwide1 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide2 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide3 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide4 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide5 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide6 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide7 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide8 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide9 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide10 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide11 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide12 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide13 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide14 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide15 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide16 pb nb degenerate vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* R_B
* ten units of about 5 kohm give 1 uA at tt
xrb1 degenerate rb1 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrb9 rb8 rb9 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrb10 rb9 vss vss sky130_fd_pr__res_high_po w=1.41 l=20

* START-UP
* The loop also rests at zero current. The weak pull-up holds kick high while nb is low,
* so xinject draws current from pb into nb. Once nb is up, xsense holds kick near vss.
* Six W=0.42 L=15 devices in series keep the pull-up near 0.1 uA. W=0.42 L=20 has no valid model at ss.
xpull1 pull1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull2 pull2 vss pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull3 pull3 vss pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull4 pull4 vss pull3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull5 pull5 vss pull4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull6 kick vss pull5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense kick nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinject pb kick nb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PB DECOUPLING
* About 14 pF of gate from pb to vdd, so the pb copies hold their gate-source voltage
* through a supply step; supply ripple at 1 MHz reaches out through them otherwise.
xdecouple_pb1 vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecouple_pb2 vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends mudprobe_bias
