Design review
=============

The plan of the channel was reviewed against the specification before the first circuit, and a second reading of the plan added two cases. Each finding is kept here with its failing case, its severity, the fix and the run that covers it. Every finding is now delivered, by the test or run in its row.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - A pfet_01v8 input pair needs its source near 1.7 V at ss_cold with the gates at 0.81 V, so the tail leaves saturation.
     - serious
     - The pair is pfet_01v8_lvt in wells tied to the tail, 16 units of W = 24 um and L = 7 um a side, 4 uA of tail from W = 16 um pb units.
     - tran prints headroom_v and the project row tail_headroom holds it at 0.15 V or more at every corner; the openloop bench prints it for the op-amp alone; gain_1k and f_high run at ss_cold. make crossings runs the openloop, tran and six other benches at the six crossings (runs/crossings.md, extracted op-amp and clamp).
     - delivered
   * - 2
     - A pfet_01v8 replica under vref leaves the nb legs no headroom at ss_cold, so the code no longer sets R_p.
     - serious
     - Mp, the replica and the settle switch are pfet_01v8_lvt, and the replica is one diode.
     - The trim bench prints f_low at every code and leg_vds_v, the lowest voltage across the legs, which the project row trim_legs holds at 0.1 V or more at every corner.
     - delivered
   * - 3
     - Mp and a replica of different W/L sit in different model bins, so R_p is off by about 75 times.
     - moderate
     - Mp and the replica are one W = 8 um, L = 8 um lvt unit, 16 in series and 17 in parallel.
     - The trim bench prints f_low_untrimmed_hz at every corner and the code it picks.
     - delivered
   * - 4
     - A tran deck that starts from an operating point never charges the electrode, and recovery without help takes seconds.
     - serious
     - settle_n drives an lvt switch from in to vref. The tran bench powers up from 0 V with the electrode holding vdc and releases settle_n with a 1 us edge.
     - function rows at vdc = -0.2 and +0.2 V at every corner; the settle bench prints recovery_ms after a -200 mV step, a +200 mV step and power-up.
     - delivered
   * - 5
     - The start-up row passes with the start-up path removed, because a supply ramp seeds the loop, and a settling time passes a dead bias.
     - moderate
     - time_us is the time after which the R_B current stays above 90% of its design value, printed from a 10 us ramp and from the zero-current state, and absent when the current ends below. Since the bias is drawn and extracted, the bench reads the R_B current from a copy of the pb diode unit, which carries it (bench/monitor.spice).
     - The startup bench at every corner, in the whole run and in `signoff run signoff/bias.toml` on the extracted bias alone. The planted fault no_startup in signoff/mudprobe.toml removes the start-up injector from the schematic and the drawing and must fail spec:startup; the whole run catches it.
     - delivered
   * - 6
     - A failed operating point silently becomes a short transient, so AC figures can come from a dead channel.
     - moderate
     - The fixture sets nodesets for pb, nb, in and out. Every deck that starts from an operating point moves its measuring frequency or time out of range when the R_B current is off by more than half or in is more than 1 mV from vref. The trim command checks the same and exits non-zero.
     - A recorded pair of ac runs on copies of the project (runs/op_check.md), made before the benches read the R_B current from the pb copy of bench/monitor.spice and not run again since; the trim tests plant a dead bias and a clamp pulled off vref, and the model tests a dead bias, through stand-in cells whose monitor copy reads the stand-in's R_B current, in every CI run.
     - delivered
   * - 7
     - A model error printed with its sign passes the dB row, and a model at code 4 misses the trimmed corner.
     - moderate
     - gain_error_db is a magnitude, and the model takes the clamp at the code that the trim search picks.
     - tests/test_model.py runs the model 0.5 dB high and 0.5 dB low in the fixture and both exceed the row's 0.3 dB. The model bench runs the trim search, takes R_p at the picked code, prints the search's trim_f_low_hz beside the model's and the transistors' f_low, and fails when the transistors' f_low at that code differs from the search's by more than 1%. In `signoff run signoff/mudprobe.toml` (extracted op-amp and clamp) the model's f_low lies within 0.01% of the transistors' at every corner.
     - delivered
   * - 8
     - One narrow R1 unit costs about 0.55 dB of gain at 3 sigma.
     - moderate
     - The divider is 100 res_high_po units of W = 1.41 um and L = 20 um.
     - make gain-mismatch, 300 samples of the ac bench at tt, 3 sigma of gain within 0.45 dB. It gave 0.121 dB with the extracted op-amp and clamp (runs/gain_mismatch.md).
     - delivered
   * - 9
     - The loop-gain share of the gain budget needed 93 dB of open-loop gain.
     - minor
     - The budget carries 0.09 dB with A0 of 80 dB or more at every corner.
     - The openloop bench prints a0_db at every corner, and the model bench's open-loop block run gives a0 of 82.4 dB or more (`signoff run signoff/mudprobe.toml`, extracted op-amp). In the error budget of the datasheet the loop gain costs 0.061 to 0.065 dB.
     - delivered
   * - 10
     - The supply-rejection rows hold only for a quiet reference, since vref reaches the input one to one.
     - minor
     - The column's reference must reject supply ripple by 53 dB or more at 1 kHz.
     - The psrr bench prints vdd_tracking_db with a reference that follows vdd/2 (6.1 dB). The datasheet's operating conditions require 53 dB.
     - delivered

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 11
     - A real column reference filtered to reject supply ripple rises with about 36 ms. Released after 1 ms, settle_n leaves in near vdc while vref climbs, and the output sits at a rail for about 2 s.
     - serious
     - settle_n must stay low until vref is within 1 mV of its final value and for at least 1 ms after that (port table of the README).
     - The tran bench's reference rises with 36 ms and settle_n is released at 250 ms. The project row settled_after_release holds the mean of in - vref over the gain window within 1 mV at every corner.
     - delivered
   * - 12
     - A model that holds the electrode's 1 nF inside it doubles the low corner once the system bench adds its own electrode.
     - moderate
     - The model has the channel's analog ports with R_p and C_in from in to vref and no electrode capacitor. It runs in the same electrode fixture and its low corner is compared with the transistors'.
     - The model bench runs model/mudprobe.va and the transistors in the same electrode fixture. In `signoff run signoff/mudprobe.toml` (extracted op-amp and clamp) their low corners agree within 0.01% and their gains within 0.001 dB at every corner.
     - delivered

Review of the landed channel
----------------------------

A review of the landed channel measured it at tt, ss_cold and ff_hot and found the cases below. Each is repaired in the project, and its row names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 13
     - The model had no settle_n pin and no output limit. A system bench that released the electrode by the datasheet's power-up rule saw the model's output at -0.4 to -0.6 V in the recording window and at -25 V after 100 ms, while its gain still read 39.90 dB.
     - serious
     - The model has a settle_n port that ties `in` to vref through r_settle, the settle switch's on-resistance from a block run of the clamp with settle_n low, a smooth output limit inside the rails built from softplus terms, and vos as an instance parameter, so one card serves every channel.
     - The model bench at every corner keeps model_gain (whole run) and prints r_settle_kohm. tests/test_model.py checks the settle resistance and the rail coupling. `make array` powers 16 model channels up by the rule and records their gain and crosstalk (runs/array.md).
     - delivered
   * - 14
     - Channels sharing one column reference cross into each other through its source resistance, about R_ref over R1 (-54 dB at 10 ohm), and the datasheet gave no figure for it.
     - moderate
     - model/array.spice, written by model/array.py, places 16 model channels on one reference, and the datasheet gives the crosstalk against the reference's source resistance.
     - `make array` at 1, 10 and 100 ohm, outside CI (runs/array.md).
     - delivered
   * - 15
     - The datasheet said that the trimmed corner lies within 5% of 3.2 Hz. Under mismatch at ss_cold and ff_hot it strays further.
     - moderate
     - The datasheet gives the trimmed corner over 30 mismatch samples at each extreme corner.
     - `make trim-mismatch`, outside CI (runs/trim_mismatch.md), 2.97 to 3.45 Hz, at most 7.9% from 3.2 Hz.
     - delivered
   * - 16
     - The datasheet lacked distortion, the largest clean input, recovery with a settle pulse and the noise efficiency factor.
     - minor
     - bench/thd.spice fits the harmonics after removing the output's mean and drift, bench/recovery.spice pulses settle_n low for 1 ms after a 200 mV step, and mudprobe/characterise.py computes the noise efficiency factor from the noise and tran benches. tests/test_characterise.py tests the fit and the factor.
     - `make characterisation`, outside CI (runs/characterisation.md).
     - delivered
   * - 17
     - The README called the budgets the plan's, though they are the project's own.
     - minor
     - The README and the Makefile's records call them the project's budget.
     - Read in the README.
     - delivered
   * - 18
     - .ci/run installed its packages with the machine's python3. Where that is a distribution's own Python, pip refuses an externally managed environment, so CI stopped before its first check.
     - serious
     - .ci/run makes a virtual environment under build/, installs its pinned packages there and puts it first on PATH for make and signoff's command benches.
     - .ci/run on a fresh clone with an empty HOME.
     - delivered

Changes from the plan
---------------------

The channel departs from the plan's sizing in a few places. Each change keeps every limit in the whole sign-off run (`signoff run signoff/mudprobe.toml`, extracted op-amp and clamp, schematic bias and divider, all three corners) and at the six crossings of `make crossings`. The figures below come from runs of single benches with `signoff sim`, from the crossing records in runs/, or from `signoff run signoff/opamp.toml`, and each names its netlist.

- The op-amp's 18 uA is split 4 uA to the tail and 14 uA to the second stage, not 8 and 10. With 8 and 10 the openloop bench on the schematic gave about 81 dB of open-loop gain against the 500 kohm divider and 0.141 V of tail headroom at ss_cold. A first cut with 6 and 12 met both at the three corners but left 0.131 V of headroom at ss_cold_rc_low (runs/crossings_first_cut.md, schematic).
- Every pb copy is a W = 16 um, L = 2 um unit, not W = 8 um, because its lower saturation voltage gives the tail 19 mV more headroom. With the new split, the worst crossing keeps 0.17 V of headroom and 81.6 dB of open-loop gain (runs/crossings.md, extracted op-amp and clamp).
- The input pair is 2688 um2 a device (16 units of W = 24 um and L = 7 um), not 1500. The width holds Vsg down for the headroom and the length keeps the first stage's gain.
- Each mirror leg of the op-amp is two L = 20 um units in series. The NMOS flicker noise of a shorter mirror dominated the channel's noise, and the noise bench on the schematic gave 6.2 uVrms at tt with W = 4 um, L = 10 um units.
- The bias holds pb to vdd with about 14 pF of gate, which brought the 1 MHz supply ripple on the sampling capacitor from 7.3 to 1.9 mVpp in the ripple bench at tt, on the schematic with the first cut's op-amp.

Second stage
~~~~~~~~~~~~

The second stage keeps its fourteen driver legs of two W = 8 um, L = 20 um units. They put about 4,500 um2 of gate on first, so the op-amp's second pole lies below its unity-gain frequency. We keep them for three reasons.

- The driver legs carry the mirror legs' current density, so first rests at the diode's voltage and the systematic offset vanishes. A shorter driver lands in another model bin and shifts that balance.
- The driver's output resistance stays far above the 500 kohm divider, where the open-loop gain has the least margin (81.6 dB at ff_hot_low in runs/crossings.md, extracted op-amp).
- The channel closes the loop at a gain of 100, where the stability bench on the extracted op-amp gives 93.9 degrees at worst over the three corners and 93.3 degrees over the crossings.

The cost is the driver's share of the 36 NMOS units in the op-amp's 23,918 um2. The openloop bench prints min_gain_60deg_db, the closed-loop gain at which the op-amp's own phase reaches -120 degrees, which is the lowest gain with 60 degrees of margin under resistive feedback. On the extracted op-amp (`signoff run signoff/opamp.toml`) it is 19.5 dB at tt, 17.8 dB at ss_cold and 21.5 dB at ff_hot. The op-amp must therefore run at a closed-loop gain of 21.5 dB (12) or more, and never as a follower, whose phase margin is -7.7 degrees at ff_hot.
