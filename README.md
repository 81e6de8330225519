# mudprobe

mudprobe is one recording channel of a microelectrode-array sensor chip for cell cultures, built on SKY130 with 1.8 V devices. It takes a capacitive electrode's action potentials (300 Hz to 7.5 kHz), clamps the electrode's random DC potential of up to 200 mV to a mid-rail reference, and hands the signal at 40 dB to a column ADC's 2 pF sampling capacitor behind its 1 kohm switch. The low corner is set by a subthreshold PMOS pseudo-resistor with a 3-bit trim against the electrode's 1 nF. The channel runs from one supply of 1.62 to 1.98 V over 0 to 70 C.

```
                     vdd
                      |
          +-----------+------------------------------+
          |  bias: constant-gm, start-up             |
          +---pb-------------------nb----------------+
              |                     |
  electrode   |   +-------------+   |  trim[2:0], settle_n
  Vdc + 1 nF  |   | clamp       |---+----o
  ---||---+---|---| Mp  in--vref|
          |  in   +-------------+                 1 kohm
          |       +---------+                 +---/\/\---+--- ADC
          +-------|+ opamp  |---- out --------+          = 2 pF
              +---|-        |                 |
              |   +---------+                 |
              |   divider: R2 = 99 units      |
              +----/\/\/\/\-------------------+
              |
              +----/\/\---- vref (column, vdd/2)
                   R1 = 1 unit
```

The op-amp is a non-inverting amplifier of gain 1 + R2/R1 = 100. The clamp holds `in` at vref, and the divider's lower leg returns to vref, so the output rests at vref plus 100 times the input offset. A chopper-stabilised sibling for local field potentials, mudprobe_lfp, shares the bias and the divider and has its own section below.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal (1.62 to 1.98 V) and ground |
| in | analog in | electrode, non-inverting input |
| vref | analog in | mid-rail reference (vdd/2) from the column; it sinks the signal current vin/R1, and its noise and ripple reach the input one to one, so it must reject supply ripple by 53 dB or more at 1 kHz |
| out | analog out | to the ADC's sampling switch (1 kohm) and 2 pF |
| trim0, trim1, trim2 | digital in | static trim of the low corner at vss or vdd levels; the untrimmed code is 4 (100b) |
| settle_n | digital in | low ties `in` to vref; low at power-up, high to record |

settle_n must stay low until vref is within 1 mV of its final value, and for at least 1 ms after that. A column reference filtered to reject supply ripple rises with a time constant near 36 ms and needs about 250 ms to get there. Released earlier, the clamp alone must pull `in` after vref and the output sits at a rail for seconds.

## Blocks

| Cell | File | Content | Design current |
|---|---|---|---|
| mudprobe_bias | circuit/bias.spice | beta multiplier with a res_high_po R_B, W = 16 um and L = 2 um pb units, a start-up injector and pb decoupling to vdd | 2.2 uA |
| mudprobe_opamp | circuit/opamp.spice | two-stage Miller op-amp, lvt input pair of 16 units of W = 48 um and L = 7 um a side in the tail's well, NMOS mirror of stacked W = 16 um and L = 20 um units, 2.9 pF MIM | 4 uA tail, 14 uA second stage |
| mudprobe_clamp | circuit/clamp.spice | Mp as 16 lvt units in series, replica of 17 in parallel, nb legs switched by the trim pins, lvt settle switch | under 0.3 uA |
| mudprobe_divider | circuit/divider.spice | 100 res_high_po units of W = 1.41 um and L = 20 um, written by circuit/divider.py | none at rest |

circuit/mudprobe.spice is the channel top, which only connects the four cells. The currents above are design values, which the sizes set, and no bench prints them block by block. The whole run prints the op-amp's own supply current in the openloop bench's log (18.5 uA at tt) and the channel's in the noise bench (20.7 uA at tt), and the power of 37.3 uW at tt in the tran bench (table below). Every MOS has junction areas. All four cells are drawn, so their wiring comes from extraction and no schematic carries estimated wire loads.

With a feedback network that loads nothing, the op-amp keeps 60 degrees of phase margin at closed-loop gains of 23.9 dB (16) and more, where its own open-loop phase reaches -120 degrees, by the openloop logs of its extracted cell run (`signoff run signoff/opamp.toml`, ff_hot). A resistive divider's source resistance at the input pair's gates lowers the margin, so such a divider needs more gain. The op-amp runs at 40 dB in the channel and must not be used as a follower.

## Layout

Each cell is drawn by its own short klayout.db script in layout/ (opamp.py, clamp.py, bias.py and divider.py) over layout/devices.py, the device primitives that they share, into build/gds/ (`make build`). layout/channel.py places the four drawn cells as instances in the channel macro mudprobe and joins them with straps drawn in the script, and layout/lef.tcl has Magic write the macro's abstract to build/lef/mudprobe.lef. GDS and LEF are built, never committed. Each cell and the macro has its own configuration of kind analog, which runs the kit's KLayout deck, Magic's full rules, LVS, extraction and one row on the extracted layout. Each n-well of the op-amp and the clamp lies inside a closed p-tap ring on vss, which tests/test_layout.py checks on the built GDS.

| Cell | Area | Matching | Own row, extracted | Configuration |
|---|---|---|---|---|
| mudprobe_opamp | 44285 um2 (167.6 x 264.2 um) | input pair as four rows of eight units in ABBAABBA over BAABBAAB, a dummy row above and below and a dummy gate at each row end, in one n-well on tail with a tap strip between rows; diode and load legs on one centroid in the middle column of the NMOS array, with the driver legs beside them and dummy units at the row ends; the 38 x 38 um MIM over the NMOS array; a p-tap ring on vss around the pair's well and the load sources' well | open_loop_gain, 83.35 dB at ss_cold (80 dB min) | signoff/opamp.toml |
| mudprobe_clamp | 6654 um2 (87.9 x 75.7 um) | Mp and replica units as a checkerboard of one centroid in a 7 x 9 array with a ring of dummies, all in one n-well on vref with a tap strip under every row, inside a p-tap ring on vss; the nb legs in one row inside a p+ guard ring | clamp_f_low, 2.75 to 3.79 Hz at code 4 (1 to 10 Hz) | signoff/clamp.toml |
| mudprobe_bias | 4756 um2 (67.6 x 70.4 um) | the 16 degenerated and 4 diode units as four rows of a degenerated pair, a diode unit and a second pair between dummies, the diode units in the middle column so both sets share the array's centre; the pb and nb mirror units side by side on one diffusion in their n-well; R_B as ten res_high_po units in a row with a dummy at each end in a p-tap ring; the start-up devices and the two decoupling gates, each on its own diffusion beside an n-tap column | bias_startup, 24.2 us at ss_cold (100 us max) | signoff/bias.toml |
| mudprobe_divider | 7922 um2 (99.6 x 79.6 um) | the 100 units in three rows of 35 with R1 at the array's centre, a dummy at each end of every row and the spare places as dummies, R2 joined head to head through the array and over R1, all bodies on a p-tap ring tied to vss | divider_gain, 39.98 dB at every corner (39.95 to 40.05 dB) | signoff/divider.toml |
| mudprobe, the channel macro | 77733 um2 (178.5 x 435.4 um) | the op-amp at the bottom, the clamp and bias above it, the divider turned upside down on top; vss and vdd on 2.5 um met4 straps up the left and right edges, signal straps on met2 to met5 | channel_gain, 39.89 dB at ss_cold (39.3 to 40.7 dB) | signoff/channel.toml |

The areas are the figures area_um2 of `signoff run` on each configuration. The op-amp and clamp together come to 0.0509 mm2, 70% over the project's budget of 0.03 mm2 for the core. Most of the excess is the input pair, whose width was doubled to keep the tail's headroom at sf, 0 C and 1.62 V, and the wider NMOS units that hold the open-loop gain at fs, 70 C and 1.62 V (doc/failures.rst). The macro's 0.0777 mm2 is 22% more than its four cells, for the supply straps, the gaps that carry the signal straps and a top row that holds the divider alone.

The macro's configuration lists the macro as its one cell, with the four cells' schematics, so signoff extracts it flat, runs both decks over the whole channel and matches it against the channel's schematic. Its LEF passes signoff's lef check. The macro's pins are labelled on metal at its edges, and the LEF gives each its direction and use. The table below is read from the built build/lef/mudprobe.lef.

| Pin | Layer | Edge | Centre from the bottom | LEF |
|---|---|---|---|---|
| vss | met4 | left, 2.5 um strap | the whole height, 0 to 435.4 um | INOUT, USE GROUND |
| vdd | met4 | right, 2.5 um strap | the whole height, 0 to 435.4 um | INOUT, USE POWER |
| in | met3 | left | 267.7 um | INPUT |
| trim0, trim1, trim2 | met2 | left | 268.3, 267.5 and 266.7 um | INPUT |
| settle_n | met2 | left | 291.0 um | INPUT |
| vref | met3 | left | 305.8 um | INPUT |
| out | met3 | right | 267.7 um | OUTPUT |

Channels tile in a column. Stacked at the macro's height of 435.405 um, upright or flipped about the x axis (the LEF's SYMMETRY X), they share the vss and vdd straps and join nothing else. Side by side they need a gap of at least 0.3 um, the met3 and met4 spacing of the edge pins and straps, because abutted macros short one's vdd to the next one's vss and its out to the next one's in. A flow that routes the side pins there needs its own tracks in addition. `make tiling` checks two macros in each of these three tilings with the kit's KLayout deck and for metal that joins across them (runs/tiling.md, 0 errors in each, only vdd and vss joined in a column).

doc/layout_mudprobe.png shows the macro, and doc/layout_mudprobe_opamp.png, layout_mudprobe_clamp.png, layout_mudprobe_bias.png and layout_mudprobe_divider.png the cells. layout/plot.py draws them from the GDS that `make build` writes (`make plots`).

## Results

Figures from the last whole run, `signoff run signoff/mudprobe.toml`, with all four cells extracted from their layouts (capacitance only). signoff names no cell as simulated from its schematic. Each row is judged at tt, ss_cold and ff_hot unless the corner column names one, and the value is the worst of them.

| Row | Figure | Limit | Worst | Corner of the worst | Netlist | Bench alone |
|---|---|---|---|---|---|---|
| function_typical | tran.gain_db | 39.3 to 40.7 dB | 39.90 dB | tt, vdc -0.2 and +0.2 V alike | extracted | `signoff sim signoff/mudprobe.toml tran --corner tt` |
| function | tran.gain_db | 39.3 to 40.7 dB | 39.90 dB | ss_cold | extracted | `signoff sim signoff/mudprobe.toml tran` |
| gain_1k | ac.gain_db | 39.3 to 40.7 dB | 39.89 dB | ss_cold | extracted | `signoff sim signoff/mudprobe.toml ac` |
| f_low | trim.f_low_hz | 1 to 10 Hz | 3.11 Hz (code 5) | ss_cold | extracted | `signoff sim signoff/mudprobe.toml trim` |
| f_low_untrimmed | trim.f_low_untrimmed_hz | printed only | 2.75 to 3.79 Hz | ss_cold, ff_hot | extracted | `signoff sim signoff/mudprobe.toml trim` |
| f_high | ac.f_high_hz | 7500 Hz min | 13009 Hz | ss_cold | extracted | `signoff sim signoff/mudprobe.toml ac` |
| noise | noise.in_uvrms | 6 uVrms max | 3.56 uVrms | ss_cold | extracted | `signoff sim signoff/mudprobe.toml noise` |
| psrr_vdd | psrr.vdd_db | 50 dB min | 77.6 dB | ss_cold | extracted | `signoff sim signoff/mudprobe.toml psrr` |
| psrr_vss | psrr.vss_db | 50 dB min | 64.0 dB | ss_cold | extracted | `signoff sim signoff/mudprobe.toml psrr` |
| offset_sigma | offset.vos_mv | 1.5 mV max | 0.180 mV | tt, 30 samples | extracted | `signoff sim signoff/mudprobe.toml offset --corner tt` |
| power | tran.power_uw | 60 uW max | 37.3 uW | tt | extracted | `signoff sim signoff/mudprobe.toml tran --corner tt` |
| supply_ripple | ripple.out_mvpp | 4 mVpp max (stretch) | 2.71 mVpp | tt | extracted | `signoff sim signoff/mudprobe.toml ripple --corner tt` |
| stability | stability.phase_margin_deg | 60 deg min | 84.5 deg | ff_hot | extracted | `signoff sim signoff/mudprobe.toml stability` |
| startup | startup.time_us | 100 us max | 24.4 us | ss_cold | extracted | `signoff sim signoff/mudprobe.toml startup` |
| clamp_recovery | settle.recovery_ms | printed only | 1522 ms (after power-up) | ss_cold | extracted | `signoff sim signoff/mudprobe.toml settle` |
| model_gain | model.gain_error_db | 0.3 dB max | 0.0008 dB | ss_cold | Verilog-A model against the extracted channel | `signoff sim signoff/mudprobe.toml model` |
| tail_headroom (own) | tran.headroom_v | 0.15 V min | 0.230 V | ss_cold | extracted | `signoff sim signoff/mudprobe.toml tran` |
| settled_after_release (own) | tran.input_error_mv | 1 mV max | 0.264 mV | ff_hot | extracted | `signoff sim signoff/mudprobe.toml tran` |
| open_loop_gain (own) | openloop.a0_db | 80 dB min | 83.4 dB | ss_cold | extracted | `signoff sim signoff/mudprobe.toml openloop` |
| trim_legs (own) | trim.leg_vds_v | 0.1 V min | 0.308 V | ss_cold | extracted | `signoff sim signoff/mudprobe.toml trim` |

The run ended in SIGNOFF PASS. Rows marked own are the project's, in signoff/mudprobe.toml; the rest are the specification's. The trim search picked code 4 at tt, 5 at ss_cold and 3 at ff_hot. The noise bench also prints each cell's share of the input noise, the op-amp's shares by device type, the channel's own supply current and the noise efficiency factor (7.01 at tt, 7.19 at ss_cold and 6.88 at ff_hot), and the datasheet's noise budget quotes them. `signoff run` of signoff/opamp.toml, clamp.toml, bias.toml, divider.toml and channel.toml each ended in SIGNOFF PASS, with zero DRC errors in both decks and an LVS match.

Planted faults, each a patch in tests/cases/ that signoff applies to a copy:

| Fault | Configuration | Must fail | Caught |
|---|---|---|---|
| no_startup, the bias without its start-up injector, in its schematic and its drawing | signoff/mudprobe.toml | spec:startup | yes |
| pair_unit_swapped, one letter of the input pair's pattern typed wrong | signoff/opamp.toml | lvs | yes |
| divider_units, 89 R2 units typed for 99 in the divider's generator, which the netlist and the drawing both follow, and which moves the model's beta | signoff/mudprobe.toml | spec:gain_1k | yes |
| fb_on_out, the macro's fb strap taking its lower end from the op-amp's out pin instead of inn | signoff/channel.toml | lvs | yes |

### Sweeps outside CI

`make crossings` runs the openloop, trim, stability, startup, ac, noise, psrr and tran benches with `signoff sim sweeps/crossings.toml BENCH` at 63 corners: the three of the specification, every process (tt, ss, ff, sf and fs) at 0 C and 70 C on 1.62 V and 1.98 V with the resistors and capacitors typical, low and high, and sf and fs at 1.8 V and 27 C. sweeps/crossings.py writes the list. It records what signoff printed in runs/crossings.md. With all four cells extracted, every row held at every corner. The thinnest were tail_headroom, 0.156 V at sf, 0 C, 1.62 V with the passives low, and open_loop_gain, 81.3 dB at fs, 70 C, 1.62 V with the passives low. Both had missed before the op-amp's last two changes, and doc/failures.rst gives the misses and the mends, as it does for the first cut's miss at ss_cold_rc_low (runs/crossings_first_cut.md).

`make gain-mismatch` runs 300 fixed-seed mismatch samples of the ac bench at tt with `signoff sim sweeps/gain_mismatch.toml ac --corner tt --samples 300` and records the output in runs/gain_mismatch.md. With all four cells extracted, the mean gain was 39.904 dB with a sigma of 0.035 dB, so 3 sigma is 0.104 dB against the project's budget of 0.45 dB.

`make trim-mismatch` runs the trim search over 30 fixed-seed mismatch samples at ss_cold and at ff_hot (sweeps/trim_mismatch.toml) and records the output in runs/trim_mismatch.md. With all four cells extracted, the trimmed corner lies between 3.02 and 3.34 Hz at ss_cold and between 2.97 and 3.45 Hz at ff_hot, at most 7.9% from 3.2 Hz.

`make characterisation` runs the distortion, recovery and noise benches at the three corners (sweeps/characterisation.toml), the last of which prints the noise efficiency factor, and records all of it in runs/characterisation.md. With all four cells extracted, distortion at 1 kHz stays under 0.11% up to 10 mVpp, the largest input with distortion under 1% is 12.8 mVpp at ss_cold, the output is back within 1 mV of its rest 193 us at most after a 200 mV electrode step with settle_n pulsed low for 1 ms, and the noise efficiency factor is 6.88 to 7.19.

`make array` runs the model's 16-channel example on a card of the model bench at tt for reference source resistances of 1, 10 and 100 ohm, and records it in runs/array.md. The worst crosstalk between channels is -74.0, -54.2 and -36.2 dB, from the model.

`make op-check` builds two copies of the project under build/op_check/ with deliberate bias faults from tests/cases/ and runs the ac bench at tt on each one's extracted netlists, recording in runs/op_check.md that a bias without its start-up injector and with nodesets at the dead state still found the conducting state (1.033 uA of R_B current) and was judged, while R_B units three times as long gave 0.401 uA and a voided run.

`make tiling` places two macros stacked in a column, stacked and flipped, and side by side 0.3 um apart (layout/tiling.py), runs the kit's KLayout deck over each pair and looks for metal that joins across them (runs/tiling.md). Each pair has 0 errors, and only vdd and vss join, in the column.

None of these targets runs in CI. signoff/pending, the list of open items that CI prints, holds no row of the AP channel. Its rows for the LFP variant are in the variant's section below.

doc/datasheet.md gives the results at each corner, the trim procedure, the error budget, the areas and pins, the recovery times, distortion and noise efficiency, and the model's parameters.

## Model

model/mudprobe.va is a Verilog-A model of the channel with the ports vdd, vss, in, vref, out and settle_n, compiled by OpenVAF into build/model/mudprobe.osdi (`make model`). It carries the gain, both corners, white and flicker noise, an input offset that each instance may set, supply rejection from either rail, the settle switch and a smooth limit inside the rails, so a system bench can follow the power-up rule with it. R_p and C_in sit from `in` to vref and the electrode stays outside, in the system's bench. The model bench (`python3 -m mudprobe.model`) runs the trim search, takes each parameter from runs of the divider, the op-amp with its real load and the clamp at the picked code, writes them to model_parameters.spice in its run folder, and simulates the model and the transistors in the same electrode fixture. It prints gain_error_db, the row model_gain, and the model's and the transistors' corners, noise and supply rejection beside it. The datasheet shows how to instantiate the model in ngspice, and model/array.spice, written by model/array.py, places 16 channels on one reference.

## Logic

The AP channel has no logic. The trim and settle pins are static levels driven from outside the IP, so there is no logic bench, no OpenROAD flow and no logic fault. The LFP variant's phase generator is a transistor circuit of NOR gates and inverters, judged by its clock bench and by the chopping benches that it drives.

## The LFP variant

mudprobe_lfp is a sibling of the channel for local field potentials, 1 Hz to 300 Hz at up to a few millivolts. Over that band the AP channel's noise is flicker of its NMOS mirror and of the clamp's Mp, so the variant chops the op-amp's mirror, nulls the chopped offset with a ripple-reduction loop, and moves the low corner under 1 Hz. It shares the bias and the divider with the AP channel, whose cells and configurations are unchanged. Nothing of the variant is drawn yet, and every figure below comes from its schematic cells, with the shared bias and divider extracted from their layouts.

```
  electrode        +--------------------- chop_clk (column clock, f_chop = 50 kHz)
  Vdc + 1 nF       |
  ---||---+        +--> mudprobe_chopclk --> p1, p1_n, p2, p2_n (non-overlapping)
          |                                      |
          in --+-- mudprobe_clamp_lfp            v
               |   (Mp, trim, settle)   +--[CH2: drains]--[CH3: mirror roles]--+
               +--- pair (unswitched) --+                                      +--> second stage --+-- out
               |    ^                        ripple loop: sense, demodulate, integrate, correct    |
               |    fb                                                                             |
               |    +------- mudprobe_divider (R2 = 99 units, R1 = 1 unit to vref) ----------------+
```

No chopper sits at `in`. A chopper at the pair's gates would switch the pair's gate capacitance between `in` and `fb`, which is a noisy resistor on the electrode and a shunt across R_p through the loop. The pair stays unswitched and large, and CH2 and CH3 chop the mirror, whose flicker is most of the op-amp's noise in the band.

### Ports of mudprobe_lfp

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | as the AP channel |
| in | analog in | electrode, non-inverting input |
| vref | analog in | mid-rail reference from the column, as the AP channel |
| out | analog out | to the ADC's sampling switch (1 kohm) and 2 pF |
| trim0, trim1, trim2 | digital in | static trim of the low corner, the untrimmed code is 4 (100b) |
| settle_n | digital in | low ties `in` to vref, low at power-up, high to record |
| chop_clk | digital in | square wave at f_chop, about 50 kHz, from the column at vss and vdd levels, from which the variant makes its own phases |

settle_n must stay low until the reference moves by less than 2 uV/ms, about 350 ms for a column reference that rises with 36 ms, because `in` lags a moving reference by its slope times the clamp's 0.5 s time constant. chop_clk may start then. The function bench follows this rule.

### Blocks of mudprobe_lfp

| Cell | File | Content |
|---|---|---|
| mudprobe_bias | circuit/bias.spice | the AP channel's bias, shared and unchanged (drawn) |
| mudprobe_divider | circuit/divider.spice | the AP channel's divider, shared and unchanged (drawn) |
| mudprobe_clamp_lfp | circuit/clamp_lfp.spice | the AP clamp's structure with Mp as 32 lvt units in series and the replica as 38 in parallel, and nb legs of 11, 8, 16 and 32 units, so R_p is near 0.5 Gohm at code 4 |
| mudprobe_chopamp | circuit/chopamp.spice | the AP op-amp's stages with the pair unswitched, CH2 at the pair's drains and CH3 in the mirror (lvt NMOS switches of W = 2 um in CH2, which carries the pair's current, and W = 0.42 um in CH3), and a ripple-reduction loop of about 0.2 uA: two sampling capacitors that demodulate the output's triangle and return their top plates to vref, an integrator whose one-unit diode leak gives it a DC state in a static phase, and a correcting pair that injects between CH2 and CH3 |
| mudprobe_chopclk | circuit/chopclk.spice | non-overlapping two-phase generator from chop_clk, cross-coupled NOR gates with delay inverters, a driver for each of p1, p1_n, p2 and p2_n |

circuit/mudprobe_lfp.spice is the variant's top, and bench/lfp_fixture.spice gives its benches the AP channel's surroundings with chop_clk fed through 1 kohm. CH2 takes p2_n and p1_n, so it stays on through the dead time, and CH3 takes p1 and p2, which never overlap.

### Budget of mudprobe_lfp

The specification sets no limit for this variant, so its limits are the project's own, and signoff/lfp.toml judges them. Each limit is judged at tt, ss_cold and ff_hot unless the results below name one corner. The target is what the design aims at, with margin under the limit.

| Figure | Limit | Target | How it is met |
|---|---|---|---|
| Gain at 250 Hz while chopping, after power-up and release | 39.3 to 40.7 dB | 40 +- 0.3 dB | the divider's ratio, as in the AP channel |
| Low -3 dB corner after trim | 0.1 to 1 Hz | 0.3 Hz within a factor of 1.5 | R_p near 0.5 Gohm against the electrode's 1 nF, and no chopper at `in` to shunt it |
| High -3 dB corner, choppers held in either phase | 7.5 kHz min | as the AP channel | the AP op-amp's stages and Miller capacitor |
| Noise over 1 Hz to 300 Hz, referred to the electrode, an estimate | 1.5 uVrms | 1.3 uVrms at every corner and crossing | the large unswitched pair, the mirror's flicker moved to f_chop, the clamp's corner below the band, and no bias device of the ripple loop on a hold |
| Ripple at f_chop on the sampling capacitor | 4 mVpp with nominal devices and in each mismatch sample | 3.2 mVpp in each sample | the ripple loop, whose correcting pair cancels the mirror's offset current between CH2 and CH3 |
| in - vref over the gain window after release | 1 mV | 0.3 mV | no switch on `in` beyond the settle switch, whose junctions sit in the vref well |
| Steady in - vref while chopping | 1 mV | 0.3 mV | the same, since chopping adds no DC current at `in` |
| Rejection of vdd and of vss at 297.6 Hz while chopping | 50 dB min | 60 dB | the AP channel's supply paths, and the ripple loop's sampling reference on vref |
| Power at tt with the phase generator | 60 uW | 42 uW | the AP channel's 37 uW, the ripple loop's 0.2 uA and the phase generator |
| Phase margin, choppers held in either phase | 60 deg | 80 deg | the AP op-amp's compensation, with the ripple loop's crossover far below the channel's |
| Start-up of the shared bias | 100 us | 20 us | the AP channel's bias |
| Slowest edge of the four phases | 10 ns | 2 ns | a driver for each phase line |
| Dead time between the phases | 10 to 100 ns | 15 to 50 ns | two long inverters in each NOR gate's feedback |
| Lowest voltage across the clamp's trim legs | 0.1 V min | 0.2 V | the AP clamp's legs |

Every figure of the whole run below meets its target except the start-up, 24.6 us at ss_cold against 20 us, which is the shared bias's as in the AP channel, and the dead time at ff_hot, 12.5 ns.

### Results of mudprobe_lfp

Figures from the last whole run of the variant, `signoff run signoff/lfp.toml` in `.ci/run` on a clean clone, which ended in SIGNOFF PASS. mudprobe_clamp_lfp, mudprobe_chopamp and mudprobe_chopclk are simulated from their schematics, and the shared bias and divider are extracted from their layouts. Each row is judged at tt, ss_cold and ff_hot unless its corner column names one, and the value is the worst of them.

| Row | Figure | Limit | Worst | Corner of the worst | Netlist | Bench alone |
|---|---|---|---|---|---|---|
| lfp_function_typical | lfp_function.gain_db | 39.3 to 40.7 dB | 39.90 dB | tt, vdc -0.2 and +0.2 V alike | schematic | `signoff sim signoff/lfp.toml lfp_function --corner tt` |
| lfp_function | lfp_function.gain_db | 39.3 to 40.7 dB | 39.75 dB | ff_hot | schematic | `signoff sim signoff/lfp.toml lfp_function` |
| lfp_startup | lfp_startup.time_us | 100 us max | 24.6 us | ss_cold | schematic | `signoff sim signoff/lfp.toml lfp_startup` |
| lfp_f_low | lfp_trim.f_low_hz | 0.1 to 1 Hz | 0.288 to 0.314 Hz (codes 4, 5 and 2) | ff_hot | schematic | `signoff sim signoff/lfp.toml lfp_trim` |
| lfp_f_high | lfp_ac.f_high_hz | 7500 Hz min | 13131 Hz | ss_cold | schematic | `signoff sim signoff/lfp.toml lfp_ac` |
| lfp_noise | lfp_noise.in_uvrms | 1.5 uVrms max, estimate | 1.21 uVrms | ff_hot, phase 2 | schematic | `signoff sim signoff/lfp.toml lfp_noise` |
| lfp_ripple | lfp_ripple.out_mvpp | 4 mVpp max | 0.49 mVpp | ff_hot | schematic | `signoff sim signoff/lfp.toml lfp_ripple --samples 0` |
| lfp_ripple_mismatch | lfp_ripple.out_mvpp | 4 mVpp max in each sample | 1.78 mVpp | tt, 30 samples | schematic | `signoff sim signoff/lfp.toml lfp_ripple --corner tt` |
| lfp_ripple_mismatch_extremes | lfp_ripple.out_mvpp | 4 mVpp max in each sample | 1.78 mVpp | ff_hot, 10 samples at ss_cold and 10 at ff_hot | schematic | `signoff sim signoff/lfp.toml lfp_ripple --corner ss_cold,ff_hot` |
| lfp_input_error | lfp_function.input_error_mv | 1 mV max | 0.0047 mV | ss_cold | schematic | `signoff sim signoff/lfp.toml lfp_function` |
| lfp_input_error_steady | lfp_input.input_error_steady_mv | 1 mV max | 0.00005 mV | ss_cold | schematic | `signoff sim signoff/lfp.toml lfp_input` |
| lfp_power | lfp_function.power_uw | 60 uW max | 37.7 uW | tt | schematic | `signoff sim signoff/lfp.toml lfp_function --corner tt` |
| lfp_stability | lfp_stability.phase_margin_deg | 60 deg min | 85.5 deg | ff_hot, phase 1 | schematic | `signoff sim signoff/lfp.toml lfp_stability` |
| lfp_psrr_vdd | lfp_psrr.psrr_vdd_db | 50 dB min | 76.8 dB | ss_cold | schematic | `signoff sim signoff/lfp.toml lfp_psrr` |
| lfp_psrr_vss | lfp_psrr.psrr_vss_db | 50 dB min | 74.7 dB | ss_cold | schematic | `signoff sim signoff/lfp.toml lfp_psrr` |
| lfp_clock_edge | lfp_clock.edge_ns | 10 ns max | 1.32 ns | ss_cold | schematic | `signoff sim signoff/lfp.toml lfp_clock` |
| lfp_clock_dead_time | lfp_clock.dead_time_ns | 10 to 100 ns | 12.5 to 26.7 ns | ff_hot | schematic | `signoff sim signoff/lfp.toml lfp_clock` |
| lfp_trim_legs | lfp_trim.leg_vds_v | 0.1 V min | 0.389 V | ss_cold | schematic | `signoff sim signoff/lfp.toml lfp_trim` |

The planted fault crossed_choppers (tests/cases/fault_crossed_choppers.patch) crosses CH2's phases against CH3's. In the same run's fault check lfp_stability failed with it. There the stability bench read a loop gain of -157 to -113 dB at 1 Hz in both phases at tt, ss_cold and ff_hot, with a phase 162 to 180 degrees from a whole turn. It voided the margin as positive feedback and found no crossover, so the phase margin had no value.

More of what the same run printed:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trim code picked, low corner in phase 1 and phase 2 | 4, 0.313 and 0.314 Hz | 5, 0.300 and 0.301 Hz | 2, 0.288 and 0.288 Hz |
| Low corner at code 4 | 0.313 Hz | 0.263 Hz | 0.391 Hz |
| Noise estimate, phase 1 and phase 2 | 1.10 and 1.20 uVrms | 1.07 and 1.18 uVrms | 1.18 and 1.21 uVrms |
| Chopped devices folded, input pair, clamp (phase 1) | 0.51, 0.55, 0.72 uVrms | 0.55, 0.56, 0.62 uVrms | 0.47, 0.56, 0.87 uVrms |
| Bias share of the noise, phase 1 and phase 2 | 0.34 and 0.57 uVrms | 0.36 and 0.62 uVrms | 0.28 and 0.40 uVrms |
| Power while chopping | 37.7 uW | 26.9 uW | 55.7 uW |
| Ripple, nominal devices | 0.32 mVpp | 0.24 mVpp | 0.49 mVpp |
| Ripple loop settling after chopping starts, in the ripple bench | 300 us | 263 us | 393 us |
| Integrator with the clock held in phase 1 and phase 2 | 0.364 and 0.340 V | 0.422 and 0.399 V | 0.290 and 0.265 V |
| Integrator over the function bench's window while chopping | 0.354 V | 0.412 V | 0.279 V |
| Rejection of vdd and of vss at 297.6 Hz while chopping | 78.8 and 77.6 dB | 76.8 and 74.7 dB | 80.1 and 80.2 dB |

The noise row is an estimate. The chopped devices (the mirror, the choppers' switches and the ripple loop) are taken from static-phase runs around the odd harmonics of f_chop and folded, and every other device is taken unfolded from the static-phase summary over 1 Hz to 300 Hz. The bias's share is taken unfolded too, though part of it enters through the ripple loop between the choppers.

The steady input error is the static current into `in` times R_p. The chopped nodes reach `in` only through the pair's gate capacitance, so in periodic steady state chopping adds no DC current there. The input bench holds the clock in each phase and reads in - vref with `in` free, and the current into `in` with `in` held on vref. Both are at the level of the solver's tolerances, under 50 nV and under 0.1 fA at every corner. The trim search judges the chosen code in both held phases for the same reason, and runs no chopping transient.

The supply-rejection bench chops from phase 1's operating point and moves one source at a time by one cycle of a tone, first the electrode at 595 Hz to read the gain while the ripple loop settles, then vdd and then vss by 10 mV at 297.6 Hz. Its gain reads 0.17 to 0.39 dB under the ac bench's, since the loop is still settling in that window, and that lowers the rejection by as much. Held-phase ac figures of supply rejection see the ripple loop in a state that chopping never holds, with one sampling capacitor tied to one hold, so they do not stand for the chopped channel, and the variant has no held-phase rejection row.

The function bench powers up from 0 V, holds settle_n low and the clock still for 350 ms, releases both, and fits one cycle of a 1 mVpp tone at 250 Hz from 351 ms. The ripple bench starts from the operating point in phase 1, chops for 1.2 ms and reads the last 10 periods. It prints when the loop settles, and voids a sample whose loop has not settled 20 periods before the end.

### Records of mudprobe_lfp outside CI

`make lfp-crossings` runs the variant's short benches (stability, ac, noise, clock, start-up, trim, input and supply rejection) and the ripple bench with nominal devices with `signoff sim sweeps/lfp_crossings.toml BENCH` at 41 corners. These are tt, ss_cold and ff_hot and every process (tt, ss, ff, sf and fs) at 0 C and 70 C on 1.62 V and 1.98 V with the resistors and capacitors low and high against the transistors, which sweeps/lfp_crossings.py writes. It also runs lfp_function at fs, 70 C and 1.62 V with the passives low and high, where the static gain is lowest. It records what signoff printed in runs/lfp_crossings.md, with the variant's own cells simulated from their schematics and the bias and divider extracted. Every row held at every corner. The thinnest were the clock's dead time, 11.34 ns at ff, 0 C and 1.98 V with the passives low against 10 ns, and the noise estimate, 1.26 uVrms at fs, 70 C and 1.62 V with the passives high, under the 1.3 uVrms target. The supply rejection was 74.4 dB at worst, at fs, 0 C and 1.62 V with the passives high, and the phase margin 84.3 degrees, at sf, 70 C and 1.98 V with the passives low. The ripple with nominal devices was 1.48 mVpp at worst, at sf, 70 C and 1.62 V with the passives high, and the ripple loop settled within 664 us at every corner, inside the bench's 800 us. lfp_function gave 39.64 dB at fs, 70 C and 1.62 V with the passives low and high.

`make lfp-mismatch` runs 30 fixed-seed mismatch samples of the ripple bench and of the trim search at ss_cold and at ff_hot (sweeps/lfp_mismatch.toml) and records the output in runs/lfp_mismatch.md. The ripple is 0.38 to 2.13 mVpp at ss_cold and 0.47 to 1.99 mVpp at ff_hot, under the 3.2 mVpp target in every sample, and the loop settles within 381 us and 531 us. The trimmed low corner lies between 0.282 and 0.320 Hz at ss_cold and between 0.276 and 0.323 Hz at ff_hot.

signoff/pending keeps three rows for the variant:

- mudprobe_lfp_layout, because its cells are not drawn yet.
- mudprobe_lfp_ripple_swing, because the ripple is judged only with out at rest on vref.
- mudprobe_lfp_model, because the variant has no Verilog-A model or datasheet of its own yet.

## Tools

- `signoff`, the project's sign-off command, must be on PATH. It judges the benches against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, and is not a sign-off.
- ngspice 45, OpenVAF, and the sky130A kit under $PDK_ROOT.
- Magic, for the macro's LEF.
- Python 3.11 or newer, whichever python3 the machine has, with numpy 2.4.6, pytest 9.2.0 and klayout 0.30.12. .ci/run pins these three packages and installs them into a virtual environment under build/venv, which it puts first on PATH, since a distribution's own Python refuses pip outside one. It pins no Python version. The specification also names scipy, which no code imports yet, so CI does not install it.
- matplotlib for the curves of `make plots` alone, which CI does not run and nothing pins. The PNG files in doc/ were drawn with matplotlib 3.11.2 on Python 3.11.7.

## Use

| Command | What it does |
|---|---|
| `make sim` | runs the main function (power-up, settle release and a 50 uVpp sine at 1 kHz) at tt and prints its gain |
| `make test` | draws the cells and runs the tests under tests/, of the measurement code and of the drawn substrate rings |
| `make build` | writes the generated divider netlist, draws the four cells and the macro, writes the macro's LEF and compiles the model into build/ |
| `make model` | compiles model/mudprobe.va with OpenVAF into build/model/mudprobe.osdi |
| `make check` | builds the generated netlists, the layout and the model, runs the tests and `signoff run` on each configuration in signoff/ |
| `make plots` | draws the layout pictures from the built GDS, and the gain and noise curves from the model bench of the last whole run, into doc/ |
| `make crossings` | runs the short benches at the crossing corners and writes runs/crossings.md (outside CI) |
| `make gain-mismatch` | runs 300 mismatch samples of the ac bench and writes runs/gain_mismatch.md (outside CI) |
| `make trim-mismatch` | runs 30 mismatch samples of the trim search at ss_cold and ff_hot and writes runs/trim_mismatch.md (outside CI) |
| `make characterisation` | runs distortion, recovery and noise with its efficiency factor at the three corners and writes runs/characterisation.md (outside CI) |
| `make array` | runs the model's 16-channel example and writes runs/array.md (outside CI) |
| `make tiling` | checks two macros in a column, a flipped column and a row with the kit's KLayout deck and writes runs/tiling.md (outside CI) |
| `make op-check` | builds two copies of the project with deliberate bias faults under build/op_check/, runs the ac bench at tt in each and writes runs/op_check.md (outside CI) |
| `make lfp-crossings` | runs the LFP variant's short benches at its crossing corners and writes runs/lfp_crossings.md (outside CI) |
| `make lfp-mismatch` | runs 30 mismatch samples of the LFP variant's ripple and trim search at ss_cold and ff_hot and writes runs/lfp_mismatch.md (outside CI) |
| `.ci/run` | installs what CI uses and runs `make check` |

The benches are plain ngspice decks in bench/, one for each row of the limits, sharing bench/fixture.spice. They read the bias current from a copy of the bias's pb diode unit (bench/monitor.spice), because extraction renumbers the bias's own resistors. The trim search is a Python command (`python3 -m mudprobe.trim`) that simulates every code and picks the one whose low corner lies nearest 3.2 Hz on a log scale. The LFP variant's benches are the decks named lfp_*.spice, sharing bench/lfp_fixture.spice, and its trim search is the same command given the variant (`python3 -m mudprobe.trim lfp`), which picks the code nearest 0.3 Hz with the clock held in phase 1 and judges that code's corner in both held phases. Its noise bench's post script (`python3 -m mudprobe.lfp_noise`) folds the chopped devices' noise. doc/design_review.rst keeps the review of the plan, and doc/failures.rst the design failures met so far.
