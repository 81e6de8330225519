* mudprobe chopper phase generator

* p1 is high while chop_clk is high and p2 while it is low, with p1_n and p2_n their
* complements. Each phase line carries about 100 fF, the gates of the chopped op-amp's
* lvt NMOS switches of a few um width and those of the ripple loop's demodulator.
* With chop_clk held at either rail every output sits at its rail.
.subckt mudprobe_chopclk vdd vss chop_clk p1 p1_n p2 p2_n

* INPUT BUFFER
xinputn clock_n chop_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinputp clock_n chop_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xclockn clock clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclockp clock clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* PHASE 1 GATE
* NOR of clock_n and the delayed p2, so p1 rises only once p2 is down.
xgate1n1 gate1 clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgate1n2 gate1 late2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgate1p1 stack1 clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgate1p2 gate1 late2 stack1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* PHASE 2 GATE
xgate2n1 gate2 clock vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgate2n2 gate2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgate2p1 stack2 clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgate2p2 gate2 late1 stack2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* PHASE 1 SPLIT
* Two light inverters give each driver its own sharp input, so p1 does not wait for
* the slow edge of the loaded p1_n and lags it by one light stage only.
xsplit1an gate1_n gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsplit1ap gate1_n gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

xsplit1bn gate1_buffer gate1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsplit1bp gate1_buffer gate1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* PHASE 2 SPLIT
xsplit2an gate2_n gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsplit2ap gate2_n gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

xsplit2bn gate2_buffer gate2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsplit2bp gate2_buffer gate2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* PHASE DRIVERS
* Into 100 fF these give 10 to 90% edges of 0.59 to 0.69 ns falling on p1 and p2,
* 0.58 to 0.77 ns rising on p1_n and p2_n, 0.92 to 1.05 ns falling on p1_n and p2_n,
* and 1.14 to 1.32 ns rising on p1 and p2, over tt, ss_cold and ff_hot. The PMOS is
* 3.5 um, because this kit's pfet_01v8 carries about a quarter of the NMOS current a um.
xdrive1n p1 gate1_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdrive1p p1 gate1_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58

xdrive1_nn p1_n gate1_buffer vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdrive1_np p1_n gate1_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58

xdrive2n p2 gate2_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdrive2p p2 gate2_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58

xdrive2_nn p2_n gate2_buffer vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdrive2_np p2_n gate2_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58

* PHASE 1 DELAY
* The feedback is taken from the loaded p1 itself, so the dead time covers the drivers.
* Two long inverters, each loading the other, give the delay, and two short ones restore
* a sharp edge for the NOR. A long inverter driving the NOR directly slowed the other
* phase's rising edge. Dead time 17.5 ns at tt, 26.7 ns at ss_cold and 12.5 ns at ff_hot.
xdelay1an slow1_n p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay1ap slow1_n p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42

xdelay1bn slow1 slow1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay1bp slow1 slow1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42

xdelay1cn late1_n slow1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay1cp late1_n slow1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xdelay1dn late1 late1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay1dp late1 late1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* PHASE 2 DELAY
xdelay2an slow2_n p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay2ap slow2_n p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42

xdelay2bn slow2 slow2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay2bp slow2 slow2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42

xdelay2cn late2_n slow2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay2cp late2_n slow2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xdelay2dn late2 late2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay2dp late2 late2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends mudprobe_chopclk
