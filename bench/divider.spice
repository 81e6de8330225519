* mudprobe feedback divider gain

* BLOCKS
* signoff puts the extracted divider in place of this copy.
.include circuit/divider.spice
xdivider out fb vref vss mudprobe_divider

* OUTPUT AND REFERENCE
* out stands for the op-amp's output, and vref sees the bench reference's 10 ohm.
vground vss 0 0
vout out vss dc {vdd/2} ac 1
vreference vref_source vss {vdd/2}
rreference vref_source vref 10

* FB LOAD
* fb carries only the extracted divider's own capacitance. We leave the op-amp out because
* its input pair's gate capacitance on inn, some 25 pF, against the 5 kohm at fb puts a
* pole above 1 MHz, which moves the 1 kHz ratio by a few microdecibels.

.save v(out) v(fb)

.control
ac dec 10 100 10k
let gain = db(v(out)/v(fb))
meas ac gain_db find gain at=1k
.endc

.end
