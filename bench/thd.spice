* mudprobe harmonic distortion at 1 kHz

.include bench/fixture.spice

* The channel starts from its operating point with in at vref, and each amplitude of the
* list runs alone. The post script fits the harmonics over the last four cycles.
.param amplitude=0.5m
vground vss 0 0
vsupply vdd vss {vdd}
vreference vref_source vss {vdd/2}
vsignal sig vss dc 0 sin(0 {amplitude} 1k)
vsettle settle_source vss {vdd}

.save @e.xmonitor.ecopy[i] v(in) v(vref) v(sample) v(sig)

.control
set filetype=binary

* OPERATING POINT CHECK
* An invalid point leaves no raw file, so the post script finds the list short and fails.
op
let rb_current = @e.xmonitor.ecopy[i]
let input_error = abs(v(in) - v(vref))
echo "rb current $&rb_current A, input error $&input_error V"
if (abs(rb_current - 1e-6) gt 0.5e-6) or (input_error gt 1e-3)
  echo "operating point invalid"
  quit 1
end

* AMPLITUDES
* Peak volts, for 1, 5, 10, 12, 14, 16, 18, 20, 25 and 30 mVpp.
foreach peak 0.5m 2.5m 5m 6m 7m 8m 9m 10m 12.5m 15m
  alterparam amplitude=$peak
  reset
  tran 1u 6m
  write thd_$peak v(sig) v(sample)
end

.endc

.end
