* mudprobe bias monitor for decks that place the bias at the top

* A copy of one of the four nb diode units, its drain held at nb, carries a quarter of the
* R_B current. Benches read the bias from it, because extraction renumbers the bias's resistors.
emonitor monitor vss nb vss 1
xmonitor monitor nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
