Design failures
===============

We keep a short note for each design or bench failure met while building the channel, with its cause and the fix that stands. Every figure here comes from a run of the named bench with `signoff sim` on schematic netlists, unless its note says that a cell was extracted.

Bias start-up pull-up had no model at ss
----------------------------------------

The start-up pull-up was first a chain of pfet_01v8 devices of W = 0.42 um and L = 20 um. The kit has no model bin for that size at the ss corner, so every run at ss_cold stopped with "could not find a valid modelname". We made the chain six devices of L = 15 um in series, which keeps the pull-up current near 0.1 uA and has a bin at every corner.

Clamp unit near moderate inversion doubled R_p
----------------------------------------------

A first clamp unit of W = 2 um and L = 1 um ran close to moderate inversion, and drain-induced barrier lowering in the replica diode raised its current for a given gate voltage. R_p came out about twice the value that the count ratio predicts. The unit is now W = 8 um and L = 8 um, deep in weak inversion at about 9 nA, and R_p follows 16 x 17 x Ut / I_rep.

Start-up state held by .ic
--------------------------

The first start-up bench set pb and nb with .ic lines. ngspice also holds .ic nodes in the operating point, so the design current read before the transients was that of the forced state. The zero-current state is now set by 1 fF capacitors with initial voltages, which act only in a uic transient.

PWL sources had no DC value
---------------------------

Supply and reference sources written as pwl alone are at their first point (0 V) in the operating point. The operating point then found a dead channel. Each such source now carries dc {vdd} or dc {vdd/2} beside its waveform.

Measures and comparisons in control blocks
------------------------------------------

Three ngspice traps voided the first bench runs.

- A vector from the operating-point plot is gone once a transient runs, so a threshold written as $&threshold in a later measure had no value. The threshold now travels as a variable set right after the operating point.
- The characters < and > in a control-block let line are output redirection. The comparisons are now written with lt, gt and and.
- A measure lives in the plot of its analysis. The supply-rejection bench runs four AC analyses, so each gain is copied into a variable before the next run.

Start-up time taken at a spike from the nodesets
------------------------------------------------

From a uic start, the R_B current showed a spike of a few nanoseconds above 90% of its design value while the supply was still at 1 mV, and the first upward crossing printed 0.007 us. We first took the last upward crossing instead. The cause was the fixture's nodesets, which ngspice applied as initial voltages (see below), so pb and nb started near their operating values with no supply. Once the uic runs start from 0 V, the first and last crossings agree at all three corners, and the bench takes the first crossing again. It still prints nothing when the current ends the run below 90%.

Reference drift after release
-----------------------------

The column reference still rises by about 18 uV/ms when settle_n is released 250 ms after power-up. The output carries 99 times that, about 1 V/s of drift across the gain window. The tran bench removes the window's linear drift before it fits the sine, and the gain agrees with the AC bench within 0.01 dB at tt.

Supply ripple through the pb copies
-----------------------------------

The first channel left 7.3 mVpp of the 1 MHz supply square on the sampling capacitor at tt, against the 4 mVpp stretch goal. pb carried only its wire capacitance to vss, so a supply edge moved the gate-source voltage of every pb copy, and the second-stage load pushed that current into out. Two pfet_01v8 gates of W = 40 um and L = 20 um now hold pb to vdd (about 14 pF). The ripple fell to 1.9 mVpp. The start-up path must now also charge the decoupling, and the bias still reaches 90% of its current within 22 us at ss_cold.

Nodesets taken as initial voltages
----------------------------------

The fixture's nodesets for pb, nb, in and out are meant for the operating point. ngspice also takes them as the initial voltages of a uic transient, so the tran bench did not power up from 0 V. in started at 0.5 V whatever the electrode held, and the start-up and power-up recovery runs began with the bias half on. The nodesets are now scaled by nodeset_scale, which the tran bench and the uic runs of the startup and settle benches set to 0. The power-up recovery without settle_n grew from 0.18 s to 1.34 s at tt, and in now starts at vdc.

Electrode source the wrong way round
------------------------------------

The electrode source was written from sig to electrode, so the electrode sat at -vdc. The function rows take vdc at -0.2 and +0.2 V, so they were not affected. The source now runs from electrode to sig, and the tran bench prints in_start, the input 5 us after power-up, which lies within 3 mV of vdc.

Op-amp current split short of gain and headroom
-----------------------------------------------

With the plan's 8 uA tail and 10 uA second stage, the openloop bench gave about 81 dB of open-loop gain against the 500 kohm divider and 0.141 V of tail headroom at ss_cold, under the 0.15 V row. The second stage's gain grows with its current and a smaller tail lowers the pair's Vsg, so the split is now 6 uA and 12 uA, with a wider pair of 2688 um2 a device. The whole run gives 81.8 dB and 0.157 V at ss_cold.

Channel noise from a short NMOS mirror
--------------------------------------

A first op-amp with mirror units of W = 4 um and L = 10 um gave 6.2 uVrms at tt in the noise bench, over the 6 uVrms limit. A split of the .noise contributions put 80% of the power in the mirror's flicker noise. Referred to the input, the flicker of a strong-inversion load falls with the square of its length, so each mirror leg is now two L = 20 um units in series. The whole run gives 3.04 uVrms at worst.

Mirror length beyond the model bins
-----------------------------------

An op-amp mirror device of L = 22 um stopped with "could not find a valid modelname", because the kit's nfet_01v8 bins end at L = 20 um. The mirror's flicker noise, which dominates the op-amp's, falls only with L, so each mirror leg is now two W = 8 um, L = 20 um units in series.

Inner nets and plots in the open-loop bench
-------------------------------------------

The first open-loop bench read v(tail) and saved too few vectors, so every figure failed. Inner nets need their instance path (v(xopamp.tail)), and a value taken at the operating point must be read from its own plot once an AC plot is current.

Raw file title in the trim search
---------------------------------

The trim search checks that each raw file carries the title of the deck that should have written it. ngspice keeps the deck's leading "* " in that title, so the first comparison rejected every code. The check now strips it before comparing.

Tail headroom at ss with low resistors
--------------------------------------

The crossing run of the first cut (runs/crossings_first_cut.md, schematic netlists) gave 0.131 V of tail headroom at ss_cold_rc_low (ss, 0 C, 1.62 V, resistors and capacitors low), under the 0.15 V row. With low resistors the bias ran 1.11 uA against 0.82 uA at ss_cold, so the pair's Vsg rose to 0.589 V and the tail's saturation voltage to 0.090 V. Every other crossing held. Two changes mend it at its cause.

- Every pb copy is now a W = 16 um, L = 2 um unit, in the bias mirror too. It runs deeper in weak inversion, and the headroom at that crossing rose by 19 mV.
- The tail is now 4 uA and the second stage 14 uA, for the same 18 uA. The pair's Vsg fell with its current, and the second stage's extra current raised the open-loop gain at ff_hot_low from 81.0 to 81.6 dB.

With the mend and the op-amp extracted, the crossing run gave 0.171 V at the same crossing (runs/crossings.md). The high corner fell with the smaller gm1 to 13.2 kHz at ss_cold, still well above 7.5 kHz.

Device probes in an extracted netlist
-------------------------------------

The tran and openloop benches read the tail's saturation voltage from the op-amp's own device, @m.xdut.xopamp.xtail1. Extraction renumbers devices, so that probe has no meaning once the op-amp is drawn. Each bench now holds one tail unit of its own at the tail's gate and drain voltages, through a voltage-controlled copy of v(tail), and reads that unit's saturation voltage. In the tran bench the unit's supply is a copy of vdd, so its current stays out of the power figure.

Implant spacing between units in a row
--------------------------------------

The first drawings of both cells gave each diffusion its own select implant. Neighbouring units stood 0.23 um apart, so their implants broke the 0.38 um spacing of nsdm.1 and psdm.1 (56 psdm.1 and 4 nsdm.1 errors in the clamp, 24 nsdm.1 in the op-amp). One implant box now spans each row of units.

Ideal wire loads in a drawn cell
--------------------------------

LVS refuses ideal capacitors, so the first LVS runs of the op-amp and clamp failed on the estimated wire loads in their schematics. A drawn cell has lost its wire-load block, and its wiring comes from the extraction instead. The bias and divider lost theirs when they were drawn.

Model's high corner from a single-pole op-amp
---------------------------------------------

The first model took the op-amp as one pole at gbw/a0, with gbw read where the loop of ratio beta crosses over. Its high corner came out at 16.1 kHz at tt against 17.3 kHz for the transistors, 7% low (model bench, `signoff sim signoff/mudprobe.toml model --corner tt`, extracted op-amp and clamp). The op-amp's phase at the crossover is -93 degrees, not -90, so the closed loop peaks slightly and its corner lies above the crossover. Closing the loop in Python on the op-amp's full open-loop response gave 17.1 kHz, which confirmed the cause. The model now carries a second pole, taken from the phase at the crossover beyond the first pole's, and its high corner lies within 1.1% of the transistors' at every corner.

Model's supply rejection 3 dB high
----------------------------------

The first model took each rail's gain to the output from the amplifier with its input held by an ideal source, as one real gain. Its supply rejection from vdd came out 2.9 dB higher than the transistors' at tt (85.8 against 83.0 dB, same run as above). The rails couple into `in` through about 56 fF each, and the electrode's 1 nF does not hold `in` as an ideal source does. That path is also in quadrature with the direct one, so the two add as vectors. The block run now measures the current that each rail pushes into the held input, the model has those capacitances from each rail to `in`, and each rail's direct path has an in-phase and a derivative term. The two rejections now agree within 0.2 dB.

Model's gain 0.017 dB high on ideal cells
-----------------------------------------

On the ideal stand-in cells of tests/cases/ideal_cells_pole.spice (the model bench run as tests/test_model.py runs it) the first model's gain was 0.017 dB above the channel's, and its low corner 0.2% higher, the same as on the extracted core. The model's output source returned its current through vref, so the divider's signal current never crossed the fixture's 10 ohm reference resistance, while in the channel it does, both in the gain and in the clamp's return. The output now drives its load from the rails, and the divider's current (out - vref)/r_divider enters vref, with r_divider from the divider's block run. The error on the ideal cells fell to under 0.0001 dB.

Compiled model missing from the model's decks
---------------------------------------------

The first model deck loaded the OSDI file with its path in quotes, and ngspice took the quotes as part of the name, so the run stopped with "Error opening osdi lib". signoff also writes an osdi line into the .spiceinit of its own folder, but a command bench's decks run in a folder whose own .spiceinit ngspice reads instead. The model's deck now loads build/model/mudprobe.osdi itself with pre_osdi and an unquoted path, and the bench fails with a plain message when `make model` has not built it.

Vectors named after currents
----------------------------

A vector made from a source current, such as -i(vinput), is written to the raw file as i(input_admittance), so the first block run could not find input_admittance. Each such vector is now set to no type with settype before it is written.

Bias current probe in an extracted bias
---------------------------------------

Every bench read the bias current as @r.xdut.xbias.xrb1.rbody[i], the body of R_B's first unit. Once the bias is extracted its resistors are renumbered, so that probe names nothing. The first replacement was a copy of one of the bias's four nb diode units, its drain held at nb, read four times over. It agreed with the R_B current within 0.6% at the three corners (ac bench, `signoff sim signoff/mudprobe.toml ac --schematic`), but under mismatch its own small devices added their scatter. The first run of `make trim-mismatch` (cells as signoff/mudprobe.toml then configured them, record since written again) voided 3 of 30 samples at ff_hot, where the copy read 1.55 uA against the operating-point check's 1.5 uA.

The benches now hold a copy of the pb diode unit (bench/monitor.spice), the W = 16 um, L = 2 um device that carries the R_B current itself, with its drain held at pb and its source on a copy of vdd so that its current stays out of the power figures. It agrees with the R_B current within 0.01% at the three corners, and within 2.6% (one sigma) over 30 mismatch samples at ff_hot, where the R_B current itself reached 1.45 uA (ac bench, `signoff sim signoff/mudprobe.toml ac --schematic`, with the R_B current printed beside it in a copy of the deck). The trim search over mismatch then ran every sample.

Divider tap ring too close for the implants
-------------------------------------------

The divider's p-tap ring first stood 0.6 um from the resistor poly, over the kit's 0.48 um. The KLayout deck then found 20 psdm.1 errors (0.275 um against 0.38 um), because the tap's psdm reaches 0.125 um past the tap and the resistor's psdm 0.2 um past its poly. The ring now stands 0.75 um from the poly, which leaves the implants 0.425 um apart (`signoff run signoff/divider.toml`).

Bias start-up row under its tap strip
-------------------------------------

The first bias drawing put the tap strip over the start-up row 0.4 um above its diffusion, where it overlapped the sense device's gate head. DRC reported licon, mcon and poly-to-tap errors there. The strip now sits a full row gap above the diffusion, as over the other rows.

Bias mirror gate bar short of the pb drain
------------------------------------------

The mirror's gate bar began at the first gate head, 0.10 um short of the pb drain strip. DRC reported a met1 spacing error and LVS found both mirror gates on a net of their own. The bar now starts over the drain strip.

Decoupling gates too far from an n-tap
--------------------------------------

The two W = 40 um, L = 20 um decoupling gates first shared one diffusion, whose middle lay more than 15 um from any n-tap, and Magic's full rules flagged LU.3 (`signoff run signoff/bias.toml`, as were the two notes above). Each gate now has its own diffusion with an n-tap column between them, and their gate heads join on met3.

Channel straps on met5 too close
--------------------------------

The out and vref straps cross the upper gap of the channel macro on met5, first 2.8 um apart from centre to centre. Their 1.6 um widths left 1.2 um between them against the 1.6 um of met5.2, and both decks reported it (12 errors in Magic's rules, `signoff run signoff/channel.toml --only drc,lvs`). The vref strap now runs 3.4 um above the out strap.

Distortion runs named after a variable
--------------------------------------

The distortion deck first wrote each amplitude's run as thd_$peak.raw. ngspice read the whole of peak.raw as the variable's name and stopped with "peak.raw: no such variable" (`signoff sim sweeps/characterisation.toml thd --corner tt`). The runs are now written as thd_$peak, without an extension.

Recovery measured from the release
----------------------------------

The first recovery deck timed the output from the release of settle_n. At tt the output was already within 1 mV of its rest when settle_n rose, 0.56 mV after a -200 mV step in a copy of the deck run by hand with the cells as signoff/mudprobe.toml then configured them, so the measure found no crossing and the run was void (`signoff sim sweeps/characterisation.toml recovery --corner tt`). The switch does the recovery while settle_n is low, so the figure now runs from the electrode's step to the last time the output is 1 mV from its rest, the release included.


Noise analysis with a branch current saved
------------------------------------------

The bias monitor was first read as i(emonitor), and the noise deck saved it beside inoise_total. With a branch current in its .save line, ngspice stopped the noise analysis with "no data saved for Noise analysis", so the noise row had no value at any corner (noise bench, `signoff sim signoff/mudprobe.toml noise --corner tt`). The benches now save and read the source's current as the device parameter @emonitor[i], and the noise bench gave 3.41 uVrms at tt again.

Negative rail coupling on the schematic op-amp
----------------------------------------------

The model bench takes each rail's coupling into `in` from the current that the rail drives into the held input. On the schematic op-amp the vss rail returns more current than it couples in, so the coupling came out at -18, -21 and -17 fF at tt, ss_cold and ff_hot, and the bench stopped with "capacitance at 1000 Hz is -1.812e-14 F, not positive" (`signoff sim signoff/mudprobe.toml model --schematic`). On the extracted op-amp it is +57 fF. The model now takes the rail couplings with their sign, and keeps the total capacitance at `in` unchanged.

Plot names in ngspice expressions
---------------------------------

The array deck compares two runs by their plot names. An expression written $baseline.v(x) stopped with "no such variable", because ngspice reads the dot as part of the variable's name. It is now written {$baseline}.v(x).

Stand-in clamp without a settle switch
--------------------------------------

The model bench's new block run with settle_n low reads the settle switch's conductance, and the single-pole stand-in cells of the measurement tests had no switch, so the run found none and failed. The stand-in clamp in tests/cases/ideal_cells_pole.spice now has a 5 kohm switch that opens with settle_n high.


Open-loop gain at fs, 70 C and 1.62 V
-------------------------------------

The crossings at fs, 70 C and 1.62 V were added to the list after the first whole drawn run. There the op-amp's open-loop gain on the schematic fell to 78.3 dB, and to 76.9 dB with the passives low, against the 80 dB row (openloop bench). The kit's fs corner makes the lvt pair fast and the NMOS slow. The pair's Vsg fell to about 0.22 V, so the tail sat low, while the slow mirror diode sat high. The pair kept only 0.25 V across source and drain, its output resistance fell, and the first stage gave 43.3 dB against 48.4 dB at tt. We made three attempts on the schematic, each run at the twelve corners of the crossing list of that time.

- lvt NMOS for the mirror, load and driver units lowered the diode's voltage, but the gain reached only 79.6 dB at fs, 70 C, 1.62 V with low passives and 79.3 dB at ss_cold with low passives.
- Twenty driver legs in place of fourteen raised the second stage's gain by its current, but the worst crossing stayed at 79.4 dB, for 6 uA more.
- NMOS units of W = 16 um in place of W = 8 um, at the same L = 20 um, lowered the diode's voltage at the same current. Every crossing then gave 82.35 dB or more. W = 12 um gave only 80.7 dB.

The op-amp keeps the W = 16 um units. On the schematic at tt, ss_cold and ff_hot, the noise rose from 3.43, 3.55 and 3.35 uVrms to 3.54, 3.65 and 3.48 uVrms, with the noise sweep that then ended at 7.2 kHz, and the phase margin stayed at 96 degrees by the stability bench of that time, which read the loop from a voltage injection alone. The op-amp grew from 23918 to 31965 um2 (`signoff run signoff/opamp.toml` before and after).

MIM plate off its track after the mirror grew
---------------------------------------------

With the W = 16 um mirror units, LVS of the op-amp found the Miller capacitor's lower plate on a net of its own. Its connector to out was drawn at the out track of the fourth mirror row, which the taller rows moved above the 38 um plate, so the connector no longer met it. The connector now takes the out track of the second row, which lies beside the plate.

Tail headroom at sf, 0 C and 1.62 V
-----------------------------------

Before closing the corners we ran the openloop and tran benches at every process with both ends of supply and temperature. On the extracted channel the tran bench gave 0.132 V of tail headroom at sf, 0 C and 1.62 V, under the project's 0.15 V row, and the openloop bench on the schematic gave 0.119 V there with the passives low. The kit's lvt PMOS is slowest at sf, where the pair's Vsg was 0.61 V against 0.55 V at ss_cold, and low resistors raise the bias current by 18% more. sf at 0 C and 1.62 V missed the row at all three passive corners (0.119, 0.132 and 0.142 V), and every other corner kept 0.17 V or more. We made three attempts on the schematic, run at sixty corners (five processes, both ends of supply and temperature, three passive corners).

- Pair units of W = 48 um and L = 7 um gave 0.155 V at worst and kept 81.3 dB of open-loop gain.
- Pair units of W = 72 um and L = 7 um gave 0.175 V, but the open-loop gain fell to 80.5 dB at fs, 70 C and 1.62 V with low passives.
- Pair units of W = 48 um and L = 5 um gave 0.177 V, but the open-loop gain fell to 77.9 dB there.

The pair is now 16 units of W = 48 um and L = 7 um a side. On the schematic at tt, ss_cold and ff_hot, the noise fell to 3.34, 3.48 and 3.23 uVrms with the sweep that then ended at 7.2 kHz, the high corner rose to 13.6 kHz at ss_cold, and the gain at 1 kHz moved by 0.002 dB. The op-amp grew to 44285 um2 (`signoff run signoff/opamp.toml`).

Noise band short of 7.5 kHz
---------------------------

The noise bench and the model bench's channel runs swept 50 points a decade from 300 Hz with 7.5 kHz as the stop. ngspice ends such a sweep at its last point below the stop, 7.2 kHz, so in_uvrms and the model bench's noise figures left out the top 300 Hz of the band. Both sweeps now stop at 7.6 kHz, and their last point, 7.54 kHz, takes in the whole band and 0.5% more. At tt on the extracted channel the noise rose from 3.32 to 3.39 uVrms (`signoff sim signoff/mudprobe.toml noise --corner tt`).

Noise shares integrated apart from ngspice
------------------------------------------

The noise bench's post script first integrated each device's output density itself, by the trapezoid rule over the sweep, and referred it to the electrode at each frequency's gain. Its shares then added up to 0.12% more than in_uvrms at tt, which ngspice integrates between points by a power law, and the script's own check of the sum failed. The bench now has ngspice write the integrated figures of each device with a points-per-summary, and the script only groups them, so the shares add up to in_uvrms within 1e-6.

DRC report beside the tiling's input
------------------------------------

The first `make tiling` ran the kit's KLayout deck from the project's root with the report named build/tiling/NAME.lyrdb. The deck writes its report relative to the input's folder, so it tried build/tiling/build/tiling/, failed to save it, and the target found no report. The deck now runs inside build/tiling/ with plain file names.

Long R_B drawing cut the mirror's well from vdd
-----------------------------------------------

The first drawing of the op-check's long R_B copy (tests/cases/fault_long_rb.patch) lifted the decoupling gates' ring above the bias mirror's ring, and the mirror's n-well lost its path to vdd. Extraction no longer matched the schematic, yet `signoff sim` simulated that netlist without a word and printed 154 uA of R_B current, since it runs no LVS. The patch now adds one met1 column that joins the two rings, and with it the copy's extracted bias matched its schematic when it was checked by hand. `make op-check` itself runs no LVS on its copies.

The notes on the LFP variant come from runs of signoff/lfp.toml, where the variant's own cells are schematics and the shared bias and divider are extracted, or from decks of those runs run outside the repository where a note says so.

LFP phase generator overlapped its phases
-----------------------------------------

The first phase generator fed p2 straight into the phase-1 NOR gate, which switches when p2 crosses its threshold near mid-rail. p1 passed 10% of vdd about 0.1 ns before p2 fell to 10%, a dead time of -0.1 ns at tt (`signoff sim signoff/lfp.toml lfp_clock --corner tt`). Each phase now returns to the other's NOR gate through a delay of two long inverters.

Long delay inverter slowed the other phase
------------------------------------------

With the long inverter driving the NOR gate directly, its slow edge made the gate's output rise slowly, and p1 rose in 1.70 ns against 0.87 ns with a short delay at tt (`signoff sim signoff/lfp.toml lfp_clock --corner tt`). Two short inverters after the long pair now restore a sharp edge. Making only one inverter of the pair long cut the dead time to 1.8 ns at ff_hot, because the long pair works mainly by loading each other, so both stay long. The dead time is now 17.5 ns at tt, 26.7 ns at ss_cold and 12.5 ns at ff_hot.

p1 followed the slow edge of p1_n
---------------------------------

p1 was first driven from the loaded p1_n line and rose in about 1.56 ns at tt in the same bench. Each output driver now has its own light inverter at its input, which brought the rise to 1.20 ns.

Ripple loop closed around the channel in a static phase
-------------------------------------------------------

The first demodulator of the chopped op-amp joined its sense capacitor to a hold in each static phase, so the ripple loop ran continuously around the second stage. The channel's loop crossover fell to 100 Hz and the stability bench read a margin of 272 degrees (`signoff sim signoff/lfp.toml lfp_stability --corner tt`). The demodulator now uses sampling capacitors whose charge moves only from one phase to the next, so no switch state joins out to a hold.

Negative channel-length modulation parameter at ss
--------------------------------------------------

The first ripple loop used nfet_01v8 and pfet_01v8 devices of W = 0.42 um and L = 20 um. The kit's ss model gives both a negative Pclm, which ngspice takes as fatal, and the static-phase benches at ss_cold found an operating point that was not a number. Those NMOS are now W = 0.5 um and those PMOS L = 15 um.

Integrator railed before chopping
---------------------------------

With only the integrator pair's own output conductance as its leak, the integrator's DC gain was several hundred. One mismatch sample rested at 0.087 V, and at 3 nA into 10 pF it slewed back for the whole run and left 71.6 mVpp of ripple (`signoff sim signoff/lfp.toml lfp_ripple --corner tt --samples 5`). A one-unit diode now sets a DC gain of about 20, which is the integrator's state in a static phase.

Edge kicks from a strong hold leak
----------------------------------

The leak from each hold to the common node pulled the hold off its steady value, and each sampling capacitor then drew charge from out at every edge. With six leak units in series (about 5 nS) the nominal ripple at ss_cold was 3.4 mVpp (`signoff sim signoff/lfp.toml lfp_ripple --corner ss_cold --samples 0`). Twenty bias units and twelve leak units in series (about 1.3 nS) gave 1.8 mVpp.

Floating pair drains in the dead time
-------------------------------------

With CH2 driven by p1 and p2, both of its switch pairs were off during the dead time, and the pair's drains floated for about 25 ns at ss_cold and kicked first by 0.65 mV at every edge, in waveforms of the lfp_ripple deck run outside the repository. CH2 now takes p2_n and p1_n, so it stays on through the dead time. The ripple changed little.

Low gain at ff_hot from the correcting pair
-------------------------------------------

With L = 4 um, the correcting transconductor's drain conductance loaded the mirror's legs, and the gain at 100 Hz at ff_hot was 39.10 dB (`signoff sim signoff/lfp.toml lfp_ac --corner ff_hot`) against 39.92 dB for the AP op-amp. Its pair is now L = 20 um, which gives 39.80 dB.

Static coupling through the loop's common node
----------------------------------------------

In a static phase one sampling capacitor ties out to the loop's common node through 1 pF, and the gate of the reference sink sat on that node, so out reached the other hold. The gain at 100 Hz moved to 40.09 dB and the high corner to 16.9 kHz at tt (`signoff sim signoff/lfp.toml lfp_ac --corner tt`). The sink now takes its gate from a separate 8 nA branch, which gives 39.99 dB and 17.5 kHz. That sink has since been removed, as the note on the ripple under mismatch below says.

Phase margin read from an unwrapped phase
-----------------------------------------

The first LFP stability bench took the crossover phase unwrapped and read 276 degrees where its voltage injection alone gave a margin of 96. The phase is now wrapped into -180 to 180 degrees, and a phase whose loop is positive feedback at 1 Hz is voided, since a wrapped phase would read it as a margin of about 254 degrees.

Input current measured before the ripple loop settled
-----------------------------------------------------

The trim search's chopping transient first waited 5 periods and averaged 10. With the chopped op-amp in place the two halves of the window differed by 0.25 to 0.5 pA at tt and ff_hot, and the search refused them (`signoff sim signoff/lfp.toml lfp_trim --corner tt`, and at ff_hot). A 4 ms run of the same deck at tt, outside the repository, showed why. With in forced 2 mV from vref the ripple loop rang for about 2.5 ms, and the mean current into in over ten periods moved by up to 2 pA meanwhile. Successive periods differed by about 2 pA, in step with the demodulator, which repeats every two periods, and one period in 200 carried a step of 13 pA. A probe at the pair's gates showed that the current's common part flows into them, and at a 0.05 us step it fell to about 0.3 pA, so we take that part to be numerical. The transient now waits 100 periods and takes the median of two-period means over 40 periods.

Negative shunt threw the corner's operating point away
------------------------------------------------------

The trim search first put the measured shunt across in and vref whatever its sign. With the chopped op-amp in place, chopping changed the pin's conductance by less than the measure resolves, the shunt came out at -85 Gohm at tt, and the AC run of `signoff sim signoff/lfp.toml lfp_trim --corner tt` with that negative resistor found an operating point with in 100 kV from vref. Only a shunt that conducts now enters the corner, and shunt_gohm is still printed with its sign.

Ripple settling measure voided quiet samples
--------------------------------------------

The ripple bench first measured the loop's settling as the last time the integrator crossed 3 mV from its final value. A sample whose integrator never left that band had no such crossing, the measure failed, and signoff voided the sample's ripple with it (in runs of `signoff sim signoff/lfp.toml lfp_ripple --corner tt` over mismatch samples). The bench now takes the integrator's largest distance first and prints a settling time of 0 when it stays inside the band.

Chopping current at in did not converge
---------------------------------------

The trim search's chopping transient read the mean current into in with in forced 2 mV above and below vref, and entered a shunt from their difference into the low corner. The fifth round of the design review ran that transient at finer steps and found that the figure does not converge with the time step. At ff_hot the common part read -3.08 pA at 0.2 us, -3.13 pA at 0.05 us and +0.60 pA at 0.02 us, and at ss, 70 C and 1.62 V the current with in below vref read +4.19, -3.88 and +8.97 pA at 0.2, 0.05 and 0.025 us, while the bench's settling check passed in every case. The chopped nodes reach in only through the pair's gate capacitance, so in periodic steady state chopping adds no DC current at in. The trim search now judges the chosen code in both held phases and runs no chopping transient, and the bench lfp_input reads the steady in - vref as the static current at in times R_p, with the clock held in each phase.

Held input point without a solution
-----------------------------------

lfp_input first swept a hold resistor from 1 ohm to 1e18 ohm. Once the ripple loop's reference moved to vref, ngspice found no solution from scratch at 1 ohm. Its stepping failed, and the transient operating point that it fell back on left the loop's leak gate at 38 mV, first at 0.36 V and the integrator at 14 mV, so the integrator check voided the run at tt (`signoff sim signoff/lfp.toml lfp_input --corner tt`). The deck now sweeps the hold's conductance from 0, the free point, which converges from scratch, to 1 mS, which converges from the free point. At 1 S the held in - vref fell below the last bit of a node near 0.9 V and the held current read exactly 0.

Supply windows lost their check
-------------------------------

The first supply-rejection deck set its check's window offset in the operating point's plot. The transient opens a plot of its own, where that vector does not exist, so every window's fit failed and both rows had no value at tt (`signoff sim signoff/lfp.toml lfp_psrr --corner tt`). The offset now crosses into the transient's plot as a variable.

Ripple under mismatch at ss_cold
--------------------------------

The ripple loop's sampling capacitors returned their top plates to top_reference, which a PMOS diode under vdd and an NMOS sink mirror set. top_reference sat far from out, 0.27 V above it at ff_hot by the review's fifth round. Each hold's leak pulls the hold off its steady value by its share of out - top_reference, and the sample then draws that share of charge from out at every edge. The mirror's mismatch moved top_reference further, so the kick grew in the samples. Over the same 10 fixed-seed samples at ss_cold the ripple was 2.07 to 5.02 mVpp, three samples over 4 mVpp, and 1.82 mVpp with nominal devices (`signoff sim signoff/lfp.toml lfp_ripple --corner ss_cold --samples 10`, on the tree before the change). The sink also carried the bias's flicker to one hold in a held phase, which was most of the noise estimate's bias share in phase 2 (case 31 of the review).

top_reference is now the channel's vref, where out rests within tens of millivolts, and the sink mirror is gone. The same command gives 0.43 to 1.83 mVpp over the same samples and 0.31 mVpp with nominal devices, and the loop settles within 369 us. At ff_hot 10 samples give 0.44 to 1.73 mVpp, with the loop settled within 531 us. The noise estimate at ss_cold in phase 2 fell from 1.42 uVrms in the earlier whole run to 1.19 uVrms (`signoff sim signoff/lfp.toml lfp_noise --corner ss_cold`), and the bias's share in it from 1.01 to 0.62 uVrms. These figures come from before CH2's switches were widened (the note on the supply rejection at fs, 0 C and 1.62 V), and runs/lfp_mismatch.md holds the ripple under mismatch with them.

Supply rejection lost at fs, 0 C and 1.62 V
-------------------------------------------

The first run of `make lfp-crossings` gave 34.5 dB of rejection from vdd and 33.4 dB from vss at fs, 0 C and 1.62 V with the passives low, against 50 dB, while every other crossing kept 55.5 dB or more, the least at fs, 70 C and 1.62 V with the passives low (`signoff sim sweeps/lfp_crossings.toml lfp_psrr`). CH2's switches were lvt NMOS of W = 0.42 um, with their sources on the legs near 0.72 V and their gates at vdd. There the body effect left them near their threshold while each carried 2 uA. A DC sweep of vdd in a copy of the lfp_input deck at that corner, with the clock held, run outside the repository, showed 0.105 V across the switch at 1.62 V, and at 1.60 V the pair's drains rose to the tail and out fell 0.25 V below vref. The supply tone takes vdd 10 mV below 1.62 V, so the output followed it. The same sweep gave 15 mV across the switch at W = 1 um, 5.5 mV at 2 um and 2.3 mV at 4 um. CH2's switches are now W = 2 um, and the same crossing gives 77.5 and 78.5 dB (`signoff sim sweeps/lfp_crossings.toml lfp_psrr --corner fs_cold_low_rc_low`). CH3's switches carry no DC current and stay at W = 0.42 um.

