* mudprobe_lfp noise over 1 Hz to 300 Hz in both static phases

.include bench/lfp_fixture.spice

* The clock is held at vdd for phase 1 and at vss for phase 2.
.param clock_level=1
vground vss 0 0
vsupply vdd vss {vdd}
vreference vref_source vss {vdd/2}
vsignal sig vss dc 0 ac 1
vsettle settle_source vss {vdd}
vclock clock_source vss {clock_level*vdd}

* CHOPPING FREQUENCY
* A source at f_chop volts hands the fixture's parameter to the control block.
vrate chop_rate vss {f_chop}

* Save all, since only all keeps each device's noise.
.save all @e.xmonitor.ecopy[i]

.control
set filetype=binary

foreach phase 1 2

  * PHASE 2
  if $phase eq 2
    alterparam clock_level=0
    reset
  end

  * OPERATING POINT CHECK
  * An invalid point is written as valid = 0 and voids the phase's estimate.
  op
  let phase_number = $phase
  let rb_current = @e.xmonitor.ecopy[i]
  let input_error = abs(v(in) - v(vref))
  let integrator = v(xdut.xamp.integrator)
  let supply = v(vdd)
  let valid = (abs(rb_current - 1e-6) lt 0.5e-6) and (input_error lt 1e-3)
  let valid = valid and (integrator gt 0.2) and (integrator lt supply - 0.2)
  let chop_hz = v(chop_rate)
  set chop = $&chop_hz
  echo "phase $phase operating point: R_B $&rb_current A, in - vref $&input_error V, integrator $&integrator V"
  write lfp_noise.raw phase_number valid chop_hz
  set appendwrite

  * BASEBAND
  * With a points-per-summary, ngspice integrates each device's noise referred to the
  * electrode into the plot that it makes last. A sweep of 50 a decade runs on to its first
  * step above 300 Hz, 302 Hz.
  noise v(sample) vsignal dec 50 1 300 1
  write lfp_noise.raw all

  * BANDS AROUND THE ODD HARMONICS
  * 300 Hz each side of n f_chop for n = 1, 3, 5, 7 and 9, where the chopped devices' noise
  * lies that chopping folds into the band.
  foreach harmonic 1 3 5 7 9
    let band_low = $harmonic*$chop - 300
    let band_high = $harmonic*$chop + 300
    noise v(sample) vsignal lin 61 $&band_low $&band_high 1
    write lfp_noise.raw all
  end

end

.endc

.end
