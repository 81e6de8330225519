Design review
=============

The plan of the channel was reviewed against the specification before the first circuit, and a second reading of the plan added two cases. Reviews of the landed channel and of the drawn channel added more. Each finding is kept here with its failing case, its severity, the fix and the run that covers it. Every finding of the AP channel is now delivered, by the test or run in its row, and case 6 says what its record can and cannot show. The review of the LFP variant's plan and the review of its landed first cut follow in sections of their own.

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
     - The pair is pfet_01v8_lvt in a well tied to the tail, 16 units of W = 48 um and L = 7 um a side, 4 uA of tail from W = 16 um pb units.
     - tran prints headroom_v and the project row tail_headroom holds it at 0.15 V or more at every corner; the openloop bench prints it for the op-amp alone; gain_1k and f_high run at ss_cold. make crossings runs the openloop, tran and six other benches at 63 corners, every process at both ends of supply and temperature with three passive corners (runs/crossings.md, all four cells extracted).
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
     - `make op-check` (runs/op_check.md) runs the ac bench at tt on two extracted copies. The copy without the start-up injector and with nodesets at the dead state still finds the conducting state at the operating point (1.03 uA of R_B current), as it also did at ss_cold and ff_hot in a run of the same copy outside the record (0.82 and 1.37 uA), so a dead channel never reaches the bench to be voided. The copy with R_B three times as long runs at 0.40 uA and the bench voids its run. The trim tests plant a dead bias and a clamp pulled off vref, and the model tests a dead bias, through stand-in cells whose monitor copy reads the stand-in's R_B current, in every CI run.
     - delivered, without a dead operating point to show
   * - 7
     - A model error printed with its sign passes the dB row, and a model at code 4 misses the trimmed corner.
     - moderate
     - gain_error_db is a magnitude, and the model takes the clamp at the code that the trim search picks.
     - tests/test_model.py runs the model 0.5 dB high and 0.5 dB low in the fixture and both exceed the row's 0.3 dB. The model bench runs the trim search, takes R_p at the picked code, prints the search's trim_f_low_hz beside the model's and the transistors' f_low, and fails when the transistors' f_low at that code differs from the search's by more than 1%. In `signoff run signoff/mudprobe.toml` (all four cells extracted) the model's f_low lies within 0.01% of the transistors' at every corner.
     - delivered
   * - 8
     - One narrow R1 unit costs about 0.55 dB of gain at 3 sigma.
     - moderate
     - The divider is 100 res_high_po units of W = 1.41 um and L = 20 um.
     - make gain-mismatch, 300 samples of the ac bench at tt, 3 sigma of gain within 0.45 dB. It gave 0.104 dB with all four cells extracted (runs/gain_mismatch.md).
     - delivered
   * - 9
     - The loop-gain share of the gain budget needed 93 dB of open-loop gain.
     - minor
     - The budget carries 0.09 dB with A0 of 80 dB or more at every corner.
     - The openloop bench prints a0_db at every corner, and the model bench's open-loop block run gives a0 of 83.35 dB or more (`signoff run signoff/mudprobe.toml`, all four cells extracted). In the error budget of the datasheet the loop gain costs 0.052 to 0.059 dB. `make crossings` gives 81.3 dB at worst over 63 corners.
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
     - The model bench runs model/mudprobe.va and the transistors in the same electrode fixture. In `signoff run signoff/mudprobe.toml` (all four cells extracted) their low corners agree within 0.01% and their gains within 0.001 dB at every corner.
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
     - bench/thd.spice fits the harmonics after removing the output's mean and drift, bench/recovery.spice pulses settle_n low for 1 ms after a 200 mV step, and the noise bench prints the noise efficiency factor from its own noise and supply current through mudprobe/characterise.py. tests/test_characterise.py tests the fit and the factor.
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

Review of the drawn channel
---------------------------

A review of the drawn channel measured its layout and abstract, ran the crossings that the specification's ranges allow, and compared every figure of the README and the datasheet with its run. Each case below is repaired, and its row names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 19
     - Neither n-well of the op-amp (the pair's on tail, the load sources' on vdd) nor the clamp's well on vref lay inside a closed p-tap ring. A vss tap lay within 3 um of only 32% of the pair well's edge and 23% of the clamp well's, so substrate current from the ADC's switching logic reached the wells through their junction capacitance.
     - moderate
     - Drawing.ring in layout/devices.py draws a closed p-tap ring on vss, contacted to met1 along its whole length, around each of the three wells. The rings share sides with the NMOS arrays' tap grids and join the macro's vss strap.
     - tests/test_layout.py, in every CI run, finds each n-well of the built op-amp and clamp inside a hole of the merged p-tap, traces the ring to the vss label, and fails on a copy with a piece of a ring cut out. `signoff run` of signoff/opamp.toml, clamp.toml and channel.toml passes DRC and LVS with the rings.
     - delivered
   * - 20
     - The LEF gave vss and vdd as pins on part of their straps only (y = 147.5 to 272.2 um and 147.5 to 223.6 um of 313 um) and the rest as obstruction, with no USE, no DIRECTION and no SYMMETRY. Two macros abutted side by side shorted one's vdd to the other's vss and its out to the other's in.
     - serious
     - layout/channel.py draws met4 pin shapes over the full length of both straps, and layout/lef.tcl has Magic write USE POWER and USE GROUND, each signal pin's direction and SYMMETRY X. The README and the datasheet say that channels stack in a column at the macro's height and stand side by side only 0.3 um or more apart.
     - The lef check of `signoff run signoff/channel.toml` on build/lef/mudprobe.lef, whose vss and vdd pins run from 0 to 435.405 um. `make tiling` (runs/tiling.md) finds 0 errors with the kit's KLayout deck for two macros stacked upright, stacked flipped and side by side 0.3 um apart, and only vdd and vss joined in a column.
     - delivered
   * - 21
     - The model bench took the deck head, the corner settings, the fixture's name, the bias monitor's current and the operating-point checks from the trim search, so the LFP benches would have climbed into it as well.
     - minor
     - mudprobe/deck.py holds them, beside mudprobe/ngspice.py, and the trim search and the model bench import it. mudprobe/model.py imports only the search itself from the trim search.
     - tests/test_deck.py, and the trim and model tests, in every CI run. The whole run's trim and model figures did not change with the move.
     - delivered
   * - 22
     - The datasheet's noise budget and noise efficiency factor came from hand estimates and a fit, and did not split the op-amp's share between its devices.
     - minor
     - The noise bench runs .noise with a points-per-summary and mudprobe/noise.py, its post script, prints each cell's share, the op-amp's shares by device type, its NMOS's thermal and flicker parts, the channel's own supply current and the noise efficiency factor. It fails when the shares do not add up to in_uvrms.
     - The noise bench at every corner of the whole run, whose figures the datasheet's noise table quotes; tests/test_noise.py, in every CI run.
     - delivered
   * - 23
     - The crossing and gain mismatch records predated the drawn bias and divider, and the operating-point record predated the bias monitor and showed no commands.
     - minor
     - `make crossings`, `make gain-mismatch` and the new `make op-check` were run again on the drawn channel, and the README and datasheet quote them.
     - runs/crossings.md, runs/gain_mismatch.md and runs/op_check.md, all four cells extracted.
     - delivered
   * - 24
     - At fs, 70 C and 1.62 V, which the crossing list lacked, the op-amp's open-loop gain was 78.3 dB, and 76.9 dB with the passives low, against the project's 80 dB row, because the pair kept only 0.25 V across source and drain (openloop bench, schematic). This is case 22 of the third round of the plan's review.
     - moderate
     - The NMOS mirror, load and driver units are W = 16 um in place of W = 8 um, which lowers the mirror's voltage (doc/failures.rst gives the three attempts).
     - `make crossings` at 63 corners, open_loop_gain 81.31 dB at worst, at fs, 70 C, 1.62 V with the passives low (runs/crossings.md, extracted).
     - delivered
   * - 25
     - With every process run at both ends of supply and temperature, the tail headroom at sf, 0 C and 1.62 V was 0.132 V on the extracted channel, under the project's 0.15 V row, and 0.119 V with the passives low on the schematic.
     - moderate
     - The input pair's units are W = 48 um in place of W = 24 um, at the same L = 7 um, which lowers the pair's Vsg (doc/failures.rst gives the three attempts).
     - `make crossings` at 63 corners, tail_headroom 0.156 V at worst, at sf, 0 C, 1.62 V with the passives low (runs/crossings.md, extracted).
     - delivered
   * - 26
     - The noise bench's sweep ended at 7.2 kHz, its last point below the 7.5 kHz stop, so in_uvrms left out the top of the band. The model bench's channel noise did the same.
     - minor
     - Both sweeps stop at 7.6 kHz, whose last point of 7.54 kHz takes in the whole band.
     - The noise row of the whole run, and the model bench's noise figures.
     - delivered
   * - 27
     - The README and the datasheet said that the vdd and vss pins span the macro's whole height, which the straps did and the LEF pins did not.
     - minor
     - The LEF pins now span the straps (case 20), and both documents give each pin's extent and use from the built LEF.
     - Read against build/lef/mudprobe.lef.
     - delivered
   * - 28
     - The datasheet credited the op-amp's lowest stable closed-loop gain and the follower's phase margin to the op-amp's cell run, but quoted the whole run's openloop bench.
     - minor
     - The datasheet quotes the cell run's openloop logs for both figures, and the README follows it.
     - `signoff run signoff/opamp.toml`, build/signoff/opamp/spec/openloop/CORNER/run.log.
     - delivered
   * - 29
     - The trim table said that every entry came from the whole run's trim bench, but three entries and the stability figure came from an older record, and the ratios' spread was given as 1.4% where the run gave 1.6%.
     - minor
     - Every entry of the trim table, the ratios' spread and the stability figures are taken from the whole run again.
     - The trim and stability benches of the whole run.
     - delivered
   * - 30
     - The datasheet's model parameters gave gain_vdd as -1.4e-4 at tt and 2.5e-6 at ff_hot, where the whole run's cards held other values.
     - minor
     - The parameter table is taken from the model cards of the whole run.
     - model_parameters.spice of the whole run's model bench at each corner.
     - delivered
   * - 31
     - The gain budget used 0.12 dB for 3 sigma of gain from an older record, and said that R_p mismatch had not been run, while runs/trim_mismatch.md held 30 samples at each extreme corner.
     - minor
     - The budget takes 3 sigma from the new gain mismatch record, and the low corner's budget quotes the trim mismatch record.
     - runs/gain_mismatch.md and runs/trim_mismatch.md.
     - delivered
   * - 32
     - No run printed the block currents of the README's block table, the 0.18 dB cost of a 100 ohm reference or the release's output step of under 1 mV.
     - minor
     - The README calls the block currents design values and names the runs that print the op-amp's and the channel's supply current. The datasheet computes the 100 ohm cost at each corner from the whole run's model cards by the gain budget's own equation, and the claim on the release's step is gone.
     - Read against the openloop and noise benches and the model cards of the whole run.
     - delivered
   * - 33
     - The README said that .ci/run pins Python 3.11 and that the plots use matplotlib 3.11.2, but .ci/run pins no Python version and nothing pins matplotlib.
     - minor
     - The README says which packages .ci/run pins, that it takes the machine's python3, and which matplotlib drew the committed plots.
     - Read against .ci/run.
     - delivered
   * - 34
     - This review still described the whole run with the bias and divider as schematics.
     - minor
     - Every row names the run that now covers it, with all four cells drawn and extracted.
     - Read against the whole run and the records in runs/.
     - delivered
   * - 35
     - Voltage injection alone read the loop margins high, since the op-amp's output impedance near the crossover is not small against the load's.
     - minor
     - Both stability benches add a current injection, combined by Middlebrook's general formula.
     - Rows stability and lfp_stability.
     - delivered

Review of the LFP variant's plan
--------------------------------

The plan of the chopper-stabilised variant was reviewed before its first circuit. That review numbers its cases 11 to 17, in its second round, and this section keeps its numbers with the prefix L, since the rows above already use 11 to 17 for other cases. Each row gives the fix as the variant now stands and the run that covers it. The figures come from the whole run `signoff run signoff/lfp.toml` that the README's results give, on the variant's schematic cells with the shared bias and divider extracted. That run ended in SIGNOFF PASS, and its fault check caught the crossed choppers.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - L11
     - A chopper at the pair's gates switches the pair's gate capacitance between in and fb, a resistor of about 1 Mohm whose thermal noise current into the electrode's 1 nF gives tens of uVrms over 1 Hz to 300 Hz.
     - serious
     - No chopper at in. The pair of mudprobe_chopamp is the AP op-amp's, unswitched, and CH2 and CH3 chop the mirror.
     - The lfp_noise bench takes the pair's share unfolded from the per-device summary (0.55 to 0.56 uVrms at every corner).
     - delivered
   * - L12
     - The same switched resistance, raised by the loop, shunts R_p with about 150 Mohm and holds the low corner above 1 Hz, while a static-phase ac run cannot see it.
     - serious
     - As L11.
     - With no chopper at in, the chopped nodes reach in only through the pair's gate capacitance, so chopping adds no conductance there in periodic steady state. The lfp_trim bench judges the chosen code's corner in both held phases, and the row lfp_f_low holds 0.1 to 1 Hz (0.288 to 0.314 Hz). A chopping transient that read the pin's current did not converge with the time step (case L30), and the trim search no longer runs it.
     - delivered
   * - L13
     - A DC current into in through 0.5 Gohm shifts the input by millivolts, from charge injection at in or from junction leakage that does not cancel.
     - moderate
     - No switch on in beyond the settle switch. The only junctions on in are Mp's first drain and the settle switch's drain, both in the vref well with no bias at rest.
     - The row lfp_input_error holds the mean of in - vref over the gain window while chopping within 1 mV at every corner (0.0047 mV at worst, ss_cold). Its window ends 5 ms after release, so the row lfp_input_error_steady judges the steady in - vref, the static current at in times R_p with the clock held in each phase, at every corner (under 50 nV).
     - delivered
   * - L14
     - The ripple loop's integrator sees the output only through the sense capacitor, so in a static phase its operating point is set by gmin and leakage, at a rail or anywhere.
     - moderate
     - A one-unit diode gives the integrator a DC gain of about 20, its state in a static phase.
     - lfp_ac, lfp_stability and lfp_noise print the integrator's voltage in each phase's operating-point check and void a phase where it lies within 0.2 V of a rail (0.265 to 0.422 V over both phases and the three corners). The lfp_function bench prints the loop's settling after chopping starts (219 to 347 us, the longest at ff_hot).
     - delivered
   * - L15
     - Chopping transients are slow, about 25 s of one core a millisecond, so ten tone cycles or thirty power-ups would not fit in CI.
     - minor
     - The function bench fits one cycle of a 250 Hz tone and chops for 5 ms, the ripple samples start from an operating point and chop for 1.2 ms, and the steady input error comes from held phases.
     - The whole run of signoff/lfp.toml runs in CI, and `.ci/run` on a clean clone with an empty HOME ended with every configuration in SIGNOFF PASS in 24.8 minutes of wall time and 132.5 core-minutes of CPU (user and sys), with `make lfp-crossings` still running on the same eight cores for its first ten minutes.
     - delivered
   * - L16
     - f_chop is only about twice the high corner at ff_hot, so the ripple sits inside the channel's loop there, while a ripple row at tt alone would not see it.
     - minor
     - The ripple loop holds at every corner, not only over the samples at tt.
     - The row lfp_ripple runs the lfp_ripple bench at tt, ss_cold and ff_hot (0.49 mVpp at worst, at ff_hot), beside lfp_ripple_mismatch over 30 samples at tt (1.78 mVpp in the worst sample) and lfp_ripple_mismatch_extremes over 10 samples at each of ss_cold and ff_hot (1.78 mVpp).
     - delivered
   * - L17
     - A standard-Vt switch at 0.8 V measures about 1.8 Mohm at ss_cold.
     - minor
     - CH2, CH3 and the ripple loop's switches at the mirror's nodes are nfet_01v8_lvt, and the loop's switches near mid-rail are lvt transmission gates.
     - The row lfp_stability holds the phase margin in both static phases at every corner (85.5 degrees at worst, ff_hot, phase 1).
     - delivered

Review of the landed LFP variant
--------------------------------

A review of the landed first cut of the variant ran its benches at tt, ss_cold, ff_hot and six crossings, its ripple under mismatch at all three corners and its trim transient at finer steps, and read its documents against a clean-clone CI run. Its fifth round numbers the cases 28 to 35, and this section keeps those numbers with the prefix L, since the rows above already use 28 to 35. The figures come from the whole run that the README's results give, and from runs/lfp_crossings.md and runs/lfp_mismatch.md.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - L28
     - The ripple misses 4 mVpp under mismatch at ss_cold, in 3 of 20 samples, while only tt's samples ran in CI.
     - serious
     - The sampling capacitors return their top plates to vref, where out rests, instead of to a reference from a PMOS diode and a sink mirror. Each hold's leak then carries almost nothing, and the edge kick that it caused is gone (doc/failures.rst, the note on the ripple under mismatch).
     - lfp_ripple_mismatch over 30 samples at tt (1.78 mVpp) and lfp_ripple_mismatch_extremes over 10 samples at each of ss_cold and ff_hot (1.78 mVpp) in CI. runs/lfp_mismatch.md gives 30 samples at each of ss_cold and ff_hot, 2.13 mVpp and 1.99 mVpp at worst, under the 3.2 mVpp target.
     - delivered
   * - L29
     - The ripple window may open before the loop settles, and one sample settled at 1.33 ms.
     - moderate
     - With top_reference on vref the loop settles faster. The ripple bench chops for 1.2 ms, reads the last 10 periods, and voids a sample whose loop settles later than 20 periods before the end.
     - The ripple bench prints the settling time and the window's start. The loop settled within 393 us at the three corners of the whole run, within 531 us over the 30 samples at ff_hot of runs/lfp_mismatch.md, and within 664 us at the crossings, at ss, 70 C and 1.62 V with the passives high (runs/lfp_crossings.md).
     - delivered
   * - L30
     - The pin current while chopping, which the trim search read and entered as a shunt, does not converge with the time step.
     - serious
     - The trim search judges the chosen code in both held phases and keeps no chopping figure, so its shunt branch is gone. The bench lfp_input reads the steady in - vref as the static current at in times R_p, with the clock held in each phase.
     - The row lfp_input_error_steady at every corner (0.00005 mV at worst, ss_cold) and at every crossing in runs/lfp_crossings.md, and the pending row lfp_input_error_steady is closed. tests/test_trim_lfp.py covers the judgement of the two held phases.
     - delivered
   * - L31
     - The noise estimate's margin rests on the sink mirror that set top_reference, which carried the bias's flicker to one hold in a held phase.
     - moderate
     - The sink mirror is gone with the move of top_reference to vref, so no bias device of the ripple loop sits on a hold.
     - The row lfp_noise (1.21 uVrms at worst, ff_hot, phase 2, and 1.18 uVrms at ss_cold against 1.42 before), and 1.26 uVrms at fs, 70 C, 1.62 V with the passives high at worst over the crossings, under the 1.3 uVrms target.
     - delivered
   * - L32
     - The clock's dead time has 1.3 ns of margin at ff, 0 C, 1.98 V with the passives low.
     - minor
     - None needed. The phase generator is unchanged.
     - lfp_clock at every crossing (runs/lfp_crossings.md, 11.34 ns at ff, 0 C, 1.98 V with the passives low at worst).
     - delivered
   * - L33
     - The documents call the limits the plan's, say that the crossed-chopper fault turns the loop positive, and give figures that no record holds.
     - minor
     - The README gives the variant's budget as the project's own limits with their targets, says what the stability bench sees with the fault, and takes each figure from the whole run or a record in runs/. The figures without a record (pin currents while chopping, run times, the ripple at 1.1 ms, the shunt) are gone with the benches that made them.
     - The README's results and records against the whole run, runs/lfp_crossings.md and runs/lfp_mismatch.md.
     - delivered
   * - L34
     - The static gain has 0.36 dB of margin at fs, 70 C, 1.62 V, and lfp_function had not run at any crossing.
     - minor
     - None needed.
     - lfp_function at fs, 70 C, 1.62 V with the passives low and high in runs/lfp_crossings.md (39.64 dB with the passives low and high).
     - delivered
   * - L35
     - The variant has no supply-rejection row, and its held phases pass either rail through the ripple loop's reference mirror.
     - moderate
     - The rows lfp_psrr_vdd and lfp_psrr_vss judge the rejection of a 10 mV tone at 297.6 Hz on each rail while chopping against 50 dB. The reference mirror is gone (case L31). The crossings found 34.5 dB at fs, 0 C and 1.62 V with the passives low, where CH2's narrow switches lost their drive, and those switches are now wider (doc/failures.rst). The README says that held-phase figures do not stand for the chopped channel.
     - lfp_psrr_vdd and lfp_psrr_vss at every corner (74.7 dB at worst, ss_cold) and at every crossing in runs/lfp_crossings.md (74.4 dB at worst, fs, 0 C and 1.62 V with the passives high).
     - delivered

Changes from the plan
---------------------

The channel departs from the plan's sizing in a few places. Each change keeps every limit in the whole sign-off run (`signoff run signoff/mudprobe.toml`, all four cells extracted, all three corners) and at the 63 corners of `make crossings`. The figures below come from runs of single benches with `signoff sim`, from the records in runs/, or from `signoff run signoff/opamp.toml`, and each names its netlist.

- The op-amp's 18 uA is split 4 uA to the tail and 14 uA to the second stage, not 8 and 10. With 8 and 10 the openloop bench on the schematic gave about 81 dB of open-loop gain against the 500 kohm divider and 0.141 V of tail headroom at ss_cold. A first cut with 6 and 12 met both at the three corners but left 0.131 V of headroom at ss_cold_rc_low (runs/crossings_first_cut.md, schematic).
- Every pb copy is a W = 16 um, L = 2 um unit, not W = 8 um, because its lower saturation voltage gives the tail 19 mV more headroom.
- The input pair is 5376 um2 a device (16 units of W = 48 um and L = 7 um), not 1500. The width holds Vsg down for the headroom at sf, 0 C and 1.62 V, where the kit's lvt PMOS is slowest, and the length keeps the first stage's gain (case 25).
- Each mirror leg of the op-amp is two W = 16 um, L = 20 um units in series. The NMOS flicker noise of a shorter mirror dominated the channel's noise, and the noise bench on the schematic gave 6.2 uVrms at tt with W = 4 um, L = 10 um units. The width keeps the pair's drains high enough for the open-loop gain at fs, 70 C and 1.62 V (case 24).
- The bias holds pb to vdd with about 14 pF of gate, which brought the 1 MHz supply ripple on the sampling capacitor from 7.3 to 1.9 mVpp in the ripple bench at tt, on the schematic with the first cut's op-amp.

With these changes the worst of the 63 crossings keeps 0.156 V of tail headroom and 81.3 dB of open-loop gain (runs/crossings.md, all four cells extracted).

Second stage
~~~~~~~~~~~~

The second stage keeps its fourteen driver legs of two W = 16 um, L = 20 um units. They put about 9,000 um2 of gate on first, so the op-amp's second pole lies below its unity-gain frequency. We keep them for three reasons.

- The driver legs carry the mirror legs' current density, so first rests at the diode's voltage and the systematic offset vanishes. A shorter driver lands in another model bin and shifts that balance.
- The driver's output resistance stays far above the 500 kohm divider, where the open-loop gain has the least margin (81.3 dB at fs, 70 C, 1.62 V with the passives low in runs/crossings.md, extracted).
- The channel closes the loop at a gain of 100, where the stability bench gives 84.5 degrees at worst over the three corners (whole run) and 84.4 degrees over the crossings (runs/crossings.md), both extracted.

The cost is the driver's share of the 36 NMOS units in the op-amp's 44,285 um2. The openloop bench prints min_gain_60deg_db, the closed-loop gain at which the op-amp's own phase reaches -120 degrees, which is the lowest gain with 60 degrees of margin when the feedback network loads nothing. On the extracted op-amp it is 22.1 dB at tt, 20.4 dB at ss_cold and 23.9 dB at ff_hot, in the openloop logs of `signoff run signoff/opamp.toml` (build/signoff/opamp/spec/openloop/CORNER/run.log). The op-amp must therefore run at a closed-loop gain of 23.9 dB (16) or more, and at more behind a resistive divider, whose source resistance at the input pair's gates lowers the margin. It must never run as a follower, whose phase margin is -11.6 degrees at ff_hot in the same log.
