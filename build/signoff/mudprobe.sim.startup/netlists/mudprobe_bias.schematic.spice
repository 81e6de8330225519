* mudprobe_bias
.subckt mudprobe_bias vdd vss pb nb
xmirror_pb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_nb nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode4 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
xpull1 pull1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull2 pull2 vss pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull3 pull3 vss pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull4 pull4 vss pull3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull5 pull5 vss pull4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull6 kick vss pull5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense kick nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinject pb kick nb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_pb pb vss 60f
cwire_nb nb vss 40f
cwire_kick kick vss 5f
.ends mudprobe_bias
